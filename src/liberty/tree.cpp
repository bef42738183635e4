#include "liberty/tree.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>

#include "common/error.hpp"
#include "common/text.hpp"

namespace udl {

namespace {

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case Kind::word: return "'" + token.text + "'";
    case Kind::string: return "\"" + token.text + "\"";
    case Kind::end: return "end of file";
    default: return "'" + token.text + "'";
    }
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& file) : text_(text), file_(file) {}

    Token next()
    {
        skip();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) {
            // end of file is reported at the last line that holds text
            token.line = last_line_;
            return token;
        }
        last_line_ = line_;

        char c = text_[position_];
        Kind kind = Kind::end;
        switch (c) {
        case '(': kind = Kind::open_paren; break;
        case ')': kind = Kind::close_paren; break;
        case '{': kind = Kind::open_brace; break;
        case '}': kind = Kind::close_brace; break;
        case ':': kind = Kind::colon; break;
        case ';': kind = Kind::semicolon; break;
        case ',': kind = Kind::comma; break;
        default: break;
        }
        if (kind != Kind::end) {
            ++position_;
            token.kind = kind;
            token.text = std::string(1, c);
            return token;
        }
        if (c == '"')
            return quoted();

        token.kind = Kind::word;
        std::size_t start = position_;
        while (position_ < text_.size() && !stops_word(position_))
            ++position_;
        token.text = std::string(text_.substr(start, position_ - start));
        return token;
    }

private:
    bool stops_word(std::size_t at_position) const
    {
        char c = text_[at_position];
        if (c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v')
            return true;
        if (c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"')
            return true;
        if (c == '/' && at_position + 1 < text_.size() && text_[at_position + 1] == '*')
            return true;
        return continuation(at_position) > 0;
    }

    // backslash-newline length, or 0
    std::size_t continuation(std::size_t at_position) const
    {
        if (text_[at_position] != '\\')
            return 0;
        std::size_t index = at_position + 1;
        while (index < text_.size() && (text_[index] == ' ' || text_[index] == '\t' || text_[index] == '\r'))
            ++index;
        if (index < text_.size() && text_[index] == '\n')
            return index + 1 - at_position;
        if (index >= text_.size())
            return index - at_position;
        return 0;
    }

    void skip()
    {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                int start = line_;
                std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string_view::npos)
                    throw Error(at(file_, start) + ": comment is not closed");
                for (std::size_t i = position_; i < close; ++i)
                    if (text_[i] == '\n')
                        ++line_;
                position_ = close + 2;
            } else if (std::size_t length = continuation(position_)) {
                position_ += length;
                ++line_;
            } else {
                return;
            }
        }
    }

    Token quoted()
    {
        Token token;
        token.kind = Kind::string;
        token.line = line_;
        ++position_;
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '"') {
                ++position_;
                last_line_ = line_;
                return token;
            }
            if (std::size_t length = continuation(position_)) {
                position_ += length;
                ++line_;
                continue;
            }
            if (c == '\\' && position_ + 1 < text_.size() && text_[position_ + 1] == '"') {
                token.text += '"';
                position_ += 2;
                continue;
            }
            if (c == '\n')
                ++line_;
            token.text += c;
            ++position_;
        }
        throw Error(at(file_, token.line) + ": string is not closed");
    }

    std::string_view text_;
    const std::string& file_;
    std::size_t position_ = 0;
    int line_ = 1;
    int last_line_ = 1;
};

class Parser {
public:
    Parser(std::string_view text, const std::string& file) : lexer_(text, file), file_(file) { advance(); }

    Group library()
    {
        if (token_.kind == Kind::end)
            throw Error(at(file_, token_.line) + ": no library group");
        if (token_.kind == Kind::close_brace)
            throw Error(where() + ": '}' without an open group");
        if (token_.kind != Kind::word)
            throw Error(where() + ": expected a group, found " + describe(token_));

        Token name = token_;
        advance();
        if (token_.kind != Kind::open_paren)
            throw Error(at(file_, name.line) + ": expected a library group, found " + describe(name));
        Attribute names = list(name);
        if (token_.kind != Kind::open_brace)
            throw Error(at(file_, name.line) + ": expected '{' after " + name.text + " (...)");
        Group top = group(name, std::move(names.values));

        if (token_.kind == Kind::close_brace)
            throw Error(where() + ": '}' without an open group");
        if (token_.kind != Kind::end)
            throw Error(where() + ": unexpected " + describe(token_) + " after the library group");
        return top;
    }

private:
    void advance() { token_ = lexer_.next(); }
    std::string where() const { return at(file_, token_.line); }

    // up to the matching '}'
    Group group(const Token& name, std::vector<std::string> names)
    {
        Group result;
        result.type = name.text;
        result.names = std::move(names);
        result.file = file_;
        result.line = name.line;
        advance();

        for (;;) {
            if (token_.kind == Kind::close_brace) {
                advance();
                return result;
            }
            if (token_.kind == Kind::end)
                throw Error(where() + ": end of file inside " + result.type + " (" + result.name() +
                            ") opened at line " + std::to_string(result.line));
            if (token_.kind != Kind::word)
                throw Error(where() + ": expected an attribute or group, found " + describe(token_));

            Token statement = token_;
            advance();
            if (token_.kind == Kind::colon)
                result.attributes.push_back(simple(statement));
            else if (token_.kind == Kind::open_paren) {
                Attribute attribute = list(statement);
                if (token_.kind == Kind::open_brace)
                    result.groups.push_back(group(statement, std::move(attribute.values)));
                else if (token_.kind == Kind::semicolon) {
                    result.attributes.push_back(std::move(attribute));
                    advance();
                } else
                    throw Error(at(file_, statement.line) + ": missing ';' after " + statement.text + " (...), found " +
                                describe(token_));
            } else
                throw Error(at(file_, statement.line) + ": expected ':' or '(' after '" + statement.text +
                            "', found " + describe(token_));
        }
    }

    // value after ':'
    Attribute simple(const Token& name)
    {
        Attribute attribute;
        attribute.name = name.text;
        attribute.line = name.line;
        advance();

        if (token_.kind == Kind::string) {
            attribute.values.push_back(token_.text);
            attribute.lines.push_back(token_.line);
            attribute.quoted.push_back(true);
            advance();
        } else if (token_.kind == Kind::word) {
            std::string value = token_.text;
            int line = token_.line;
            advance();
            while (token_.kind == Kind::word && token_.line == line) {
                value += " " + token_.text;
                advance();
            }
            attribute.values.push_back(value);
            attribute.lines.push_back(line);
            attribute.quoted.push_back(false);
        } else
            throw Error(at(file_, name.line) + ": attribute " + name.text + " has no value");

        if (token_.kind != Kind::semicolon)
            throw Error(at(file_, name.line) + ": missing ';' after attribute " + name.text + ", found " +
                        describe(token_));
        advance();
        return attribute;
    }

    // comma-separated values in parentheses
    Attribute list(const Token& name)
    {
        Attribute attribute;
        attribute.name = name.text;
        attribute.complex = true;
        attribute.line = name.line;
        advance();
        if (token_.kind == Kind::close_paren) {
            advance();
            return attribute;
        }
        for (;;) {
            if (token_.kind == Kind::end)
                throw Error(where() + ": end of file inside " + name.text + " (...) opened at line " +
                            std::to_string(name.line));
            if (token_.kind != Kind::word && token_.kind != Kind::string)
                throw Error(where() + ": expected a value in " + name.text + " (...), found " + describe(token_));
            attribute.values.push_back(token_.text);
            attribute.lines.push_back(token_.line);
            attribute.quoted.push_back(token_.kind == Kind::string);
            advance();

            if (token_.kind == Kind::close_paren) {
                advance();
                return attribute;
            }
            if (token_.kind == Kind::end)
                throw Error(where() + ": end of file inside " + name.text + " (...) opened at line " +
                            std::to_string(name.line));
            if (token_.kind != Kind::comma)
                throw Error(where() + ": expected ',' or ')' in " + name.text + " (...), found " + describe(token_));
            advance();
        }
    }

    Lexer lexer_;
    const std::string& file_;
    Token token_;
};

}

const Attribute* Group::attribute(std::string_view attribute_name) const
{
    for (const Attribute& attribute : attributes)
        if (attribute.name == attribute_name)
            return &attribute;
    return nullptr;
}

std::string Group::value(std::string_view attribute_name) const
{
    const Attribute* found = attribute(attribute_name);
    if (!found)
        throw Error(at(file, line) + ": " + type + " (" + name() + ") has no attribute " + std::string(attribute_name));
    if (found->values.empty())
        throw Error(at(file, found->line) + ": attribute " + found->name + " has no value");
    return found->values.front();
}

double Group::number(std::string_view attribute_name) const
{
    std::string text = trim(value(attribute_name));
    const Attribute* found = attribute(attribute_name);
    char* end = nullptr;
    errno = 0;
    double result = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
        throw Error(at(file, found->line) + ": attribute " + found->name + " is not a number: '" + text + "'");
    return result;
}

std::vector<const Group*> Group::children(std::string_view child_type) const
{
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == child_type)
            found.push_back(&group);
    return found;
}

const Group* Group::child(std::string_view child_type, std::string_view child_name) const
{
    for (const Group& group : groups)
        if (group.type == child_type && group.name() == child_name)
            return &group;
    return nullptr;
}

Group parse_liberty(std::string_view text, const std::string& file)
{
    Parser parser(text, file);
    return parser.library();
}

Group read_liberty(const std::filesystem::path& file)
{
    return parse_liberty(read_file(file, "Liberty file"), file.string());
}

}
