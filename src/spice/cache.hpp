#pragma once

#include <filesystem>
#include <optional>
#include <string>

namespace udl {

// build/cache/KE/KEY holds the stdout of a passed job; "\n@@stderr\n" then stderr
class Cache {
public:
    Cache(std::filesystem::path folder, std::string kit_digest, bool enabled);

    std::string key(const std::string& deck) const;     // sha-256 of deck text and kit digest
    std::optional<std::string> load(const std::string& key) const;
    void store(const std::string& key, const std::string& content) const;  // temporary file, then rename
    void erase(const std::string& key) const;
    bool enabled() const { return enabled_; }

private:
    std::filesystem::path folder_;
    std::string digest_;
    bool enabled_;
};

}
