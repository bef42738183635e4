#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <string_view>
#include <vector>

namespace udl {

// Liberty boolean expressions: ! ' & * space | + ^ ( ) 0 1
class BoolExpr {
public:
    // throws Error naming where (file:line) on a syntax fault
    static BoolExpr parse(std::string_view text, const std::string& where);

    // throws Error when a variable is missing from values
    bool eval(const std::map<std::string, bool>& values) const;
    std::set<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;
private:
    std::shared_ptr<const Node> root_;
    std::string text_;
    std::string where_;
};

// state index: bit (n-1-i) holds input i, so index order is truth-table order
bool level(unsigned state, std::size_t input, std::size_t count);
std::map<std::string, bool> levels(unsigned state, const std::vector<std::string>& inputs);

// "!A&B&!C", every input named, in input order
std::string when_string(unsigned state, const std::vector<std::string>& inputs);

// side states of a pin: every state index with the pin's own bit clear
std::vector<unsigned> sides_of(std::size_t pin, std::size_t count);

// the other inputs of a side state as a when string ("!A&C"), empty for a one-input cell
std::string side_when(unsigned side, std::size_t pin, const std::vector<std::string>& inputs);

// minimised sum of products of the states where on[state] is true, in Liberty syntax:
// "!A&!B", "!A|!B|!C", "0", "1"
std::string sum_of_products(const std::vector<bool>& on, const std::vector<std::string>& inputs);

}
