#include "spice/cache.hpp"

#include <atomic>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include "common/error.hpp"
#include "common/hash.hpp"

namespace udl {

namespace {

std::filesystem::path entry_path(const std::filesystem::path& folder, const std::string& key)
{
    if (key.size() < 3 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw Error("cache key \"" + key + "\" is not a hex digest");
    return folder / key.substr(0, 2) / key;
}

}

Cache::Cache(std::filesystem::path folder, std::string kit_digest, bool enabled)
    : folder_(std::move(folder)), digest_(std::move(kit_digest)), enabled_(enabled)
{
}

std::string Cache::key(const std::string& deck) const
{
    return sha256_hex(deck + "\n@@kit\n" + digest_);
}

CacheEntry Cache::load(const std::string& key) const
{
    if (!enabled_)
        return {};
    auto path = entry_path(folder_, key);
    std::ifstream in(path, std::ios::binary);
    if (!in)
        return {};
    std::ostringstream stream;
    stream << in.rdbuf();
    if (in.bad())
        return {CacheEntry::State::failed, {}};

    std::string content;
    if (!unseal(stream.str(), content))
        return {CacheEntry::State::failed, {}};
    return {CacheEntry::State::good, content};
}

std::filesystem::path Cache::path(const std::string& key) const
{
    return entry_path(folder_, key);
}

void Cache::store(const std::string& key, const std::string& content) const
{
    if (!enabled_)
        return;
    auto path = entry_path(folder_, key);
    std::error_code code;
    std::filesystem::create_directories(path.parent_path(), code);
    if (code)
        throw Error(path.parent_path().string() + ": cannot create cache folder: " + code.message());

    // the temporary name is unique to this process and call, so two workers never write one file
    static std::atomic<unsigned long> counter{0};
    auto temporary = path.parent_path() / ("." + key + ".tmp." + std::to_string(::getpid()) + "." +
                                           std::to_string(counter++));
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        out << sealed(content);
        out.close();
        if (!out) {
            std::filesystem::remove(temporary, code);
            throw Error(temporary.string() + ": cannot write cache entry");
        }
    }
    std::filesystem::rename(temporary, path, code);
    if (code) {
        std::error_code ignored;
        std::filesystem::remove(temporary, ignored);
        throw Error(path.string() + ": cannot store cache entry: " + code.message());
    }
}

void Cache::erase(const std::string& key) const
{
    std::error_code code;
    std::filesystem::remove(entry_path(folder_, key), code);
    if (code)
        throw Error(entry_path(folder_, key).string() + ": cannot erase cache entry: " + code.message());
}

std::string pdk_path(const std::filesystem::path& file, const std::filesystem::path& pdk_root)
{
    if (pdk_root.empty())
        throw Error("PDK_ROOT is not set, so a deck cannot name " + file.string());
    std::filesystem::path root = std::filesystem::absolute(pdk_root).lexically_normal();
    if (root.filename().empty())
        root = root.parent_path();
    std::filesystem::path relative = std::filesystem::absolute(file).lexically_normal().lexically_relative(root);
    if (relative.empty() || relative == "." || *relative.begin() == "..")
        throw Error(file.string() + " does not lie under PDK_ROOT " + pdk_root.string());
    return "$PDK_ROOT/" + relative.generic_string();
}

std::string pdk_path(const std::filesystem::path& file)
{
    const char* root = std::getenv("PDK_ROOT");
    return pdk_path(file, root ? root : "");
}

std::string pack_output(std::string_view out, std::string_view err)
{
    std::string content(out);
    content += stderr_separator;
    content += err;
    return content;
}

bool unpack_output(std::string_view content, std::string& out, std::string& err)
{
    auto split = content.find(stderr_separator);
    if (split == std::string_view::npos)
        return false;
    out = std::string(content.substr(0, split));
    err = std::string(content.substr(split + stderr_separator.size()));
    return true;
}

}
