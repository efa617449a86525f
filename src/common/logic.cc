// Boolean functions of Liberty
#include "common/logic.h"

#include <algorithm>
#include <cctype>

#include "common/error.h"

namespace idle {

struct Function::Node {
    enum Kind { Constant, Variable, Not, And, Or, Xor } kind = Constant;
    bool value = false;
    std::string name;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;

NodePointer make(Function::Node::Kind kind, NodePointer left, NodePointer right = nullptr)
{
    auto node = std::make_shared<Function::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePointer parseAll()
    {
        NodePointer node = parseOr();
        skipSpace();
        if (position_ != text_.size())
            fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return node;
    }

    std::vector<std::string> names;

private:
    void fail(const std::string& why) const
    {
        throw FlowError("function \"" + text_ + "\": " + why + " at character " + std::to_string(position_ + 1));
    }

    void skipSpace()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    bool peek(char c)
    {
        skipSpace();
        return position_ < text_.size() && text_[position_] == c;
    }

    // An operand may follow: a name, a constant, '!' or '('
    bool operandNext()
    {
        skipSpace();
        if (position_ >= text_.size())
            return false;
        char c = text_[position_];
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '!' || c == '(';
    }

    NodePointer parseOr()
    {
        NodePointer node = parseXor();
        while (peek('|') || peek('+')) {
            ++position_;
            node = make(Function::Node::Or, node, parseXor());
        }
        return node;
    }

    NodePointer parseXor()
    {
        NodePointer node = parseAnd();
        while (peek('^')) {
            ++position_;
            node = make(Function::Node::Xor, node, parseAnd());
        }
        return node;
    }

    NodePointer parseAnd()
    {
        NodePointer node = parseUnary();
        while (true) {
            if (peek('&') || peek('*')) {
                ++position_;
                node = make(Function::Node::And, node, parseUnary());
            } else if (operandNext()) {
                node = make(Function::Node::And, node, parseUnary());
            } else {
                return node;
            }
        }
    }

    NodePointer parseUnary()
    {
        if (peek('!')) {
            ++position_;
            return make(Function::Node::Not, parseUnary());
        }
        NodePointer node = parsePrimary();
        while (peek('\'')) {
            ++position_;
            node = make(Function::Node::Not, node);
        }
        return node;
    }

    NodePointer parsePrimary()
    {
        skipSpace();
        if (position_ >= text_.size())
            fail("missing operand");
        char c = text_[position_];
        if (c == '(') {
            ++position_;
            NodePointer node = parseOr();
            if (!peek(')'))
                fail("missing ')'");
            ++position_;
            return node;
        }
        if (c == '0' || c == '1') {
            ++position_;
            auto node = std::make_shared<Function::Node>();
            node->kind = Function::Node::Constant;
            node->value = c == '1';
            return node;
        }
        if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_')
            fail("unexpected '" + std::string(1, c) + "'");
        size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
            ++position_;
        auto node = std::make_shared<Function::Node>();
        node->kind = Function::Node::Variable;
        node->name = text_.substr(start, position_ - start);
        if (std::find(names.begin(), names.end(), node->name) == names.end())
            names.push_back(node->name);
        return node;
    }

    const std::string& text_;
    size_t position_ = 0;
};

bool evaluateNode(const Function::Node& node, const std::map<std::string, bool>& values)
{
    switch (node.kind) {
    case Function::Node::Constant:
        return node.value;
    case Function::Node::Variable: {
        auto found = values.find(node.name);
        if (found == values.end())
            throw FlowError("function input " + node.name + " has no value");
        return found->second;
    }
    case Function::Node::Not:
        return !evaluateNode(*node.left, values);
    case Function::Node::And:
        return evaluateNode(*node.left, values) && evaluateNode(*node.right, values);
    case Function::Node::Or:
        return evaluateNode(*node.left, values) || evaluateNode(*node.right, values);
    case Function::Node::Xor:
        return evaluateNode(*node.left, values) != evaluateNode(*node.right, values);
    }
    return false;
}

}  // namespace

Function Function::parse(const std::string& text)
{
    std::string body = text;
    body.erase(std::remove(body.begin(), body.end(), '"'), body.end());
    Parser parser(body);
    Function function;
    function.root_ = parser.parseAll();
    function.variables_ = parser.names;
    std::sort(function.variables_.begin(), function.variables_.end());
    function.text_ = body;
    return function;
}

bool Function::evaluate(const std::map<std::string, bool>& values) const
{
    return evaluateNode(*root_, values);
}

std::string whenText(const std::vector<std::string>& pins, const std::map<std::string, bool>& values)
{
    std::string text;
    for (const std::string& pin : pins) {
        auto found = values.find(pin);
        if (found == values.end())
            continue;
        if (!text.empty())
            text += "&";
        text += (found->second ? "" : "!") + pin;
    }
    return text.empty() ? "1" : text;
}

}  // namespace idle
