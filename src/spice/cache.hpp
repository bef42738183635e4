#pragma once

#include <filesystem>
#include <string>
#include <string_view>

namespace udl {

// content only when good
struct CacheEntry {
    enum class State { missing, good, failed };
    State state = State::missing;
    std::string content;
    explicit operator bool() const { return state == State::good; }
};

// build/cache/KE/KEY, digest line first
class Cache {
public:
    Cache(std::filesystem::path folder, std::string kit_digest, bool enabled);

    std::string key(const std::string& deck) const;     // deck text and kit digest
    CacheEntry load(const std::string& key) const;      // checks the digest
    std::filesystem::path path(const std::string& key) const;
    void store(const std::string& key, const std::string& content) const;  // temporary file, then rename
    void erase(const std::string& key) const;
    bool enabled() const { return enabled_; }

private:
    std::filesystem::path folder_;
    std::string digest_;
    bool enabled_;
};

// a kit file as a deck names it, "$PDK_ROOT/..." for ngspice to expand, so that the deck text and its key stay the
// same wherever the kit lies; the second form takes PDK_ROOT from the environment, as ngspice does
std::string pdk_path(const std::filesystem::path& file, const std::filesystem::path& pdk_root);
std::string pdk_path(const std::filesystem::path& file);

// two streams in one entry
inline constexpr std::string_view stderr_separator = "\n@@stderr\n";
std::string pack_output(std::string_view out, std::string_view err);
bool unpack_output(std::string_view content, std::string& out, std::string& err);

}
