#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace udl {

// simple or complex attribute
struct Attribute {
    std::string name;
    std::vector<std::string> values;   // quotes removed
    std::vector<int> lines;            // of each value
    std::vector<bool> quoted;          // of each value
    bool complex = false;
    int line = 0;
};

// e.g. pin (A) {...}
struct Group {
    std::string type;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    std::string file;
    int line = 0;

    const Attribute* attribute(std::string_view name) const;   // first match or null
    std::string value(std::string_view name) const;            // first value, or throws
    double number(std::string_view name) const;                // throws Error naming file:line
    std::vector<const Group*> children(std::string_view type) const;
    const Group* child(std::string_view type, std::string_view name) const;
    std::string name() const { return names.empty() ? std::string() : names.front(); }
};

// throws Error at file:line
Group parse_liberty(std::string_view text, const std::string& file);
Group read_liberty(const std::filesystem::path& file);

}
