// ----------------------------------------------------------------------------
// function.cpp    Liberty boolean functions
// ----------------------------------------------------------------------------
#include "liberty/function.hpp"

#include <algorithm>
#include <cctype>

#include "common/error.hpp"

namespace flowell::liberty {

struct Function::Node {
    char                        op = 'v';    // v variable, c constant, ! & | ^
    std::string                 name;
    bool                        constant = false;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using NodePtr = std::shared_ptr<const Function::Node>;

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    NodePtr read()
    {
        NodePtr node = read_or();
        skip();
        if (position_ != text_.size())
            fail("unexpected '" + text_.substr(position_, 1) + "'");
        return node;
    }

    std::vector<std::string> names;

private:
    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error("function \"" + text_ + "\": " + message);
    }

    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    static NodePtr binary(char op, NodePtr left, NodePtr right)
    {
        auto node   = std::make_shared<Function::Node>();
        node->op    = op;
        node->left  = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePtr read_or()
    {
        NodePtr node = read_xor();
        while (true) {
            skip();
            if (position_ < text_.size() && (text_[position_] == '|' || text_[position_] == '+')) {
                ++position_;
                node = binary('|', node, read_xor());
            } else {
                return node;
            }
        }
    }

    NodePtr read_xor()
    {
        NodePtr node = read_and();
        while (true) {
            skip();
            if (position_ < text_.size() && text_[position_] == '^') {
                ++position_;
                node = binary('^', node, read_and());
            } else {
                return node;
            }
        }
    }

    // a space between two operands is an and
    NodePtr read_and()
    {
        NodePtr node = read_unary();
        while (true) {
            skip();
            if (position_ >= text_.size())
                return node;
            char c = text_[position_];
            if (c == '&' || c == '*') {
                ++position_;
                node = binary('&', node, read_unary());
            } else if (c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
                node = binary('&', node, read_unary());
            } else {
                return node;
            }
        }
    }

    NodePtr read_unary()
    {
        skip();
        if (position_ >= text_.size())
            fail("an operand is missing");
        NodePtr node;
        char    c = text_[position_];
        if (c == '!') {
            ++position_;
            auto inverted  = std::make_shared<Function::Node>();
            inverted->op   = '!';
            inverted->left = read_unary();
            node           = inverted;
        } else if (c == '(') {
            ++position_;
            node = read_or();
            skip();
            if (position_ >= text_.size() || text_[position_] != ')')
                fail("a ')' is missing");
            ++position_;
        } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
            std::string name;
            while (position_ < text_.size()
                   && (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'
                       || text_[position_] == '[' || text_[position_] == ']'))
                name += text_[position_++];
            auto leaf = std::make_shared<Function::Node>();
            if (name == "0" || name == "1") {
                leaf->op       = 'c';
                leaf->constant = name == "1";
            } else {
                leaf->op   = 'v';
                leaf->name = name;
                if (std::find(names.begin(), names.end(), name) == names.end())
                    names.push_back(name);
            }
            node = leaf;
        } else {
            fail("unexpected '" + std::string(1, c) + "'");
        }
        skip();
        while (position_ < text_.size() && text_[position_] == '\'') {
            ++position_;
            auto inverted  = std::make_shared<Function::Node>();
            inverted->op   = '!';
            inverted->left = node;
            node           = inverted;
            skip();
        }
        return node;
    }

    const std::string& text_;
    size_t             position_ = 0;
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& inputs)
{
    switch (node.op) {
    case 'c': return node.constant;
    case 'v': {
        auto found = inputs.find(node.name);
        if (found == inputs.end())
            throw Error("function input " + node.name + " has no value");
        return found->second;
    }
    case '!': return !evaluate_node(*node.left, inputs);
    case '&': return evaluate_node(*node.left, inputs) && evaluate_node(*node.right, inputs);
    case '|': return evaluate_node(*node.left, inputs) || evaluate_node(*node.right, inputs);
    default:  return evaluate_node(*node.left, inputs) != evaluate_node(*node.right, inputs);
    }
}

}  // namespace

Function Function::parse(const std::string& text)
{
    Reader   reader(text);
    Function function;
    function.root_ = reader.read();
    function.inputs_ = reader.names;
    std::sort(function.inputs_.begin(), function.inputs_.end());
    function.text_ = text;
    return function;
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const
{
    if (!root_)
        throw Error("an empty function was evaluated");
    return evaluate_node(*root_, inputs);
}

}  // namespace flowell::liberty
