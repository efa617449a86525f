// Boolean functions of Liberty
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace idle {

// A Liberty function such as "(!A) | (!B) | (!C)" or "A1&A2 | B1". Operators: ! and a trailing '
// for not, & * and a space for and, | + for or, ^ for xor, 0 and 1 as constants.
class Function {
public:
    static Function parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& values) const;
    const std::vector<std::string>& variables() const { return variables_; }
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::shared_ptr<const Node> root_;
    std::vector<std::string> variables_;
    std::string text_;
};

// A side state: the values of every other input of a cell, as a Liberty "when" string (A&!B).
std::string whenText(const std::vector<std::string>& pins, const std::map<std::string, bool>& values);

}  // namespace idle
