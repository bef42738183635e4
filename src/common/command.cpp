#include "common/command.hpp"

#include "common/error.hpp"

namespace udl {

std::vector<std::string> split_command(const std::string& text)
{
    std::vector<std::string> words;
    std::string word;
    bool in_word = false;
    for (std::size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        if (c == ' ' || c == '\t' || c == '\n') {
            if (in_word)
                words.push_back(word);
            word.clear();
            in_word = false;
            continue;
        }
        in_word = true;
        if (c == '\'') {
            auto end = text.find('\'', i + 1);
            if (end == std::string::npos)
                throw Error("launcher \"" + text + "\": unterminated single quote");
            word += text.substr(i + 1, end - i - 1);
            i = end;
        } else if (c == '"') {
            std::size_t j = i + 1;
            for (; j < text.size() && text[j] != '"'; ++j) {
                if (text[j] == '\\' && j + 1 < text.size() && (text[j + 1] == '"' || text[j + 1] == '\\'))
                    ++j;
                word += text[j];
            }
            if (j >= text.size())
                throw Error("launcher \"" + text + "\": unterminated double quote");
            i = j;
        } else if (c == '\\') {
            if (i + 1 >= text.size())
                throw Error("launcher \"" + text + "\": trailing backslash");
            word += text[++i];
        } else {
            word += c;
        }
    }
    if (in_word)
        words.push_back(word);
    return words;
}

}
