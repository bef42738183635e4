#include "liberty/expr.hpp"

#include <algorithm>
#include <cctype>
#include <tuple>
#include <utility>

#include "common/error.hpp"

namespace udl {

struct BoolExpr::Node {
    enum class Kind { variable, constant, negation, conjunction, disjunction, exclusive };
    Kind kind = Kind::constant;
    std::string name;
    bool value = false;
    std::shared_ptr<const Node> left, right;
};

namespace {

using Node = BoolExpr::Node;
using NodePtr = std::shared_ptr<const Node>;

NodePtr make(Node::Kind kind, NodePtr left, NodePtr right = nullptr)
{
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

bool identifier_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool identifier_part(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
}

// or := xor (('|' | '+') xor)*,  xor := and ('^' and)*,
// and := unary (('&' | '*' | blank) unary)*,  unary := '!' unary | primary '\''*
class ExprParser {
public:
    ExprParser(std::string_view text, const std::string& where) : text_(text), where_(where) {}

    NodePtr parse()
    {
        skip();
        if (position_ >= text_.size())
            fail("empty expression");
        NodePtr root = disjunction();
        skip();
        if (position_ < text_.size())
            fail(std::string("unexpected '") + text_[position_] + "'");
        return root;
    }

private:
    [[noreturn]] void fail(const std::string& reason) const
    {
        throw Error(where_ + ": cannot parse expression \"" + std::string(text_) + "\": " + reason + " at column " +
                    std::to_string(std::min(position_, text_.size()) + 1));
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    char peek()
    {
        skip();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    NodePtr disjunction()
    {
        NodePtr left = exclusive();
        while (peek() == '|' || peek() == '+') {
            ++position_;
            left = make(Node::Kind::disjunction, left, exclusive());
        }
        return left;
    }

    NodePtr exclusive()
    {
        NodePtr left = conjunction();
        while (peek() == '^') {
            ++position_;
            left = make(Node::Kind::exclusive, left, conjunction());
        }
        return left;
    }

    NodePtr conjunction()
    {
        NodePtr left = unary();
        for (;;) {
            char c = peek();
            if (c == '&' || c == '*') {
                ++position_;
                left = make(Node::Kind::conjunction, left, unary());
            } else if (c == '!' || c == '(' || identifier_start(c) || std::isdigit(static_cast<unsigned char>(c))) {
                left = make(Node::Kind::conjunction, left, unary());
            } else
                return left;
        }
    }

    NodePtr unary()
    {
        if (peek() == '!') {
            ++position_;
            return make(Node::Kind::negation, unary());
        }
        NodePtr node = primary();
        while (peek() == '\'') {
            ++position_;
            node = make(Node::Kind::negation, node);
        }
        return node;
    }

    NodePtr primary()
    {
        char c = peek();
        if (c == '\0')
            fail("operand missing");
        if (c == '(') {
            ++position_;
            NodePtr inner = disjunction();
            if (peek() != ')')
                fail("')' missing");
            ++position_;
            return inner;
        }
        if (std::isdigit(static_cast<unsigned char>(c))) {
            std::size_t start = position_;
            while (position_ < text_.size() && identifier_part(text_[position_]))
                ++position_;
            std::string_view word = text_.substr(start, position_ - start);
            if (word != "0" && word != "1") {
                position_ = start;
                fail("constant '" + std::string(word) + "' is not 0 or 1");
            }
            auto node = std::make_shared<Node>();
            node->kind = Node::Kind::constant;
            node->value = word == "1";
            return node;
        }
        if (identifier_start(c)) {
            std::size_t start = position_;
            while (position_ < text_.size() && identifier_part(text_[position_]))
                ++position_;
            auto node = std::make_shared<Node>();
            node->kind = Node::Kind::variable;
            node->name = std::string(text_.substr(start, position_ - start));
            return node;
        }
        fail(std::string("unexpected '") + c + "'");
    }

    std::string_view text_;
    const std::string& where_;
    std::size_t position_ = 0;
};

bool evaluate(const Node& node, const std::map<std::string, bool>& values, const std::string& text,
              const std::string& where)
{
    switch (node.kind) {
    case Node::Kind::constant:
        return node.value;
    case Node::Kind::variable: {
        auto found = values.find(node.name);
        if (found == values.end())
            throw Error(where + ": expression \"" + text + "\" needs a value for " + node.name);
        return found->second;
    }
    case Node::Kind::negation:
        return !evaluate(*node.left, values, text, where);
    case Node::Kind::conjunction:
        return evaluate(*node.left, values, text, where) && evaluate(*node.right, values, text, where);
    case Node::Kind::disjunction:
        return evaluate(*node.left, values, text, where) || evaluate(*node.right, values, text, where);
    case Node::Kind::exclusive:
        return evaluate(*node.left, values, text, where) != evaluate(*node.right, values, text, where);
    }
    return false;
}

void collect(const Node& node, std::set<std::string>& names)
{
    if (node.kind == Node::Kind::variable)
        names.insert(node.name);
    if (node.left)
        collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

}

BoolExpr BoolExpr::parse(std::string_view text, const std::string& where)
{
    BoolExpr expr;
    expr.root_ = ExprParser(text, where).parse();
    expr.text_ = std::string(text);
    expr.where_ = where;
    return expr;
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const
{
    if (!root_)
        throw Error(where_ + ": empty expression");
    return evaluate(*root_, values, text_, where_);
}

std::set<std::string> BoolExpr::variables() const
{
    std::set<std::string> names;
    if (root_)
        collect(*root_, names);
    return names;
}

}
