#pragma once

#include <filesystem>

namespace udl {

// flock on BUILD/udleaksheet.lock, which holds the owner's process id
class BuildLock {
public:
    explicit BuildLock(const std::filesystem::path& build);   // throws Error naming the lock and its holder
    ~BuildLock();
    BuildLock(const BuildLock&) = delete;
    BuildLock& operator=(const BuildLock&) = delete;

    const std::filesystem::path& file() const { return file_; }

private:
    std::filesystem::path file_;
    int descriptor_ = -1;
};

}
