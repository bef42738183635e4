#pragma once

#include <filesystem>

namespace udl {

// exclusive flock on BUILD/udleaksheet.lock
class BuildLock {
public:
    explicit BuildLock(const std::filesystem::path& build);   // throws Error naming the holder
    ~BuildLock();
    BuildLock(const BuildLock&) = delete;
    BuildLock& operator=(const BuildLock&) = delete;

    const std::filesystem::path& file() const { return file_; }

private:
    std::filesystem::path file_;                  // holds the owner's process id
    int descriptor_ = -1;
};

}
