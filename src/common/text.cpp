#include "common/text.hpp"

#include <array>
#include <cerrno>
#include <cstring>
#include <charconv>
#include <cmath>
#include <fstream>

#include "common/error.hpp"

namespace udl {

std::string read_file(const std::filesystem::path& file, const std::string& what)
{
    std::ifstream stream(file, std::ios::binary);
    if (!stream)
        throw Error(file.string() + ": cannot read " + what);

    // read in blocks, because a copy through rdbuf() passes a folder off as an empty file
    std::string text;
    std::array<char, 65536> buffer;
    do {
        stream.read(buffer.data(), buffer.size());
        text.append(buffer.data(), static_cast<std::size_t>(stream.gcount()));
    } while (stream);
    if (stream.bad())
        throw Error(file.string() + ": cannot read " + what);
    return text;
}

void write_text(const std::filesystem::path& file, const std::string& text)
{
    std::error_code fault;
    if (file.has_parent_path()) {
        std::filesystem::create_directories(file.parent_path(), fault);
        if (fault)
            throw Error(file.parent_path().string() + ": cannot make the folder: " + fault.message());
    }
    std::filesystem::path temporary = file;
    temporary += ".partial";
    {
        errno = 0;
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        if (!stream)
            throw Error(temporary.string() + ": cannot write: " + std::strerror(errno ? errno : EIO));
        stream << text;
        if (!stream.flush())
            throw Error(temporary.string() + ": cannot write: " + std::strerror(errno ? errno : EIO));
    }
    std::filesystem::rename(temporary, file, fault);
    if (fault) {
        std::string reason = fault.message();
        std::filesystem::remove(temporary, fault);
        throw Error(file.string() + ": cannot write: " + reason);
    }
}

void discard_file(const std::filesystem::path& file)
{
    std::error_code fault;
    std::filesystem::remove(file, fault);
    if (fault)
        throw Error(file.string() + ": cannot remove: " + fault.message());
}

std::string trim(std::string_view text)
{
    std::size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string_view::npos)
        return std::string();
    std::size_t end = text.find_last_not_of(" \t\r\n");
    return std::string(text.substr(begin, end - begin + 1));
}

std::vector<std::string> text_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find('\n', start);
        if (end == std::string::npos)
            end = text.size();
        std::string line = text.substr(start, end - start);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
        start = end + 1;
    }
    return lines;
}

std::string spice_number(double value)
{
    if (!std::isfinite(value))
        throw Error("deck value is not a finite number");
    char buffer[64];
    auto [end, status] = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general, 6);
    if (status != std::errc())
        throw Error("deck value cannot be printed");
    return std::string(buffer, end);
}

}
