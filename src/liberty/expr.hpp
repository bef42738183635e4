#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <string_view>
#include <vector>

namespace udl {

// boolean expression in Liberty syntax
class BoolExpr {
public:
    // throws Error naming where
    static BoolExpr parse(std::string_view text, const std::string& where);

    // throws on a missing variable
    bool eval(const std::map<std::string, bool>& values) const;
    std::set<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;
private:
    std::shared_ptr<const Node> root_;
    std::string text_;
    std::string where_;
};

}
