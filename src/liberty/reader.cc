// Liberty reader
#include "liberty/reader.h"

#include <cctype>

#include "common/error.h"
#include "common/text.h"

namespace idle {

std::string LibertySimpleAttribute::written() const
{
    return quoted ? "\"" + value + "\"" : value;
}

std::string LibertyGroup::name() const
{
    return arguments.empty() ? std::string() : arguments.front();
}

const LibertySimpleAttribute* LibertyGroup::simple(const std::string& attribute) const
{
    const LibertySimpleAttribute* found = nullptr;
    for (const LibertySimpleAttribute& item : simpleAttributes)
        if (item.name == attribute)
            found = &item;
    return found;
}

const LibertyComplexAttribute* LibertyGroup::complex(const std::string& attribute) const
{
    const LibertyComplexAttribute* found = nullptr;
    for (const LibertyComplexAttribute& item : complexAttributes)
        if (item.name == attribute)
            found = &item;
    return found;
}

std::vector<const LibertyGroup*> LibertyGroup::groups(const std::string& groupType) const
{
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup& child : children)
        if (child.type == groupType)
            found.push_back(&child);
    return found;
}

const LibertyGroup* LibertyGroup::group(const std::string& groupType, const std::string& groupName) const
{
    for (const LibertyGroup& child : children)
        if (child.type == groupType && child.name() == groupName)
            return &child;
    return nullptr;
}

std::string LibertyGroup::where() const
{
    return source + ":" + std::to_string(line);
}

namespace {

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    LibertyGroup parseFile()
    {
        skipBlank(false);
        if (atEnd())
            fail(line_, "no library group");

        LibertyGroup top;
        parseStatement(top);
        if (top.children.size() != 1)
            fail(1, "the file must begin with a group such as library (NAME) { ... }");

        skipBlank(false);
        if (!atEnd()) {
            if (peek() == '}')
                fail(line_, "'}' with no open group");
            fail(line_, "text after the end of the library group");
        }
        return std::move(top.children.front());
    }

private:
    const std::string& text_;
    std::string source_;
    size_t position_ = 0;
    int line_ = 1;

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw FlowError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    bool atEnd() const { return position_ >= text_.size(); }
    char peek(size_t ahead = 0) const
    {
        return position_ + ahead < text_.size() ? text_[position_ + ahead] : '\0';
    }

    void advance()
    {
        if (text_[position_] == '\n')
            ++line_;
        ++position_;
    }

    // Length of a backslash continuation at the current position, or zero.
    size_t continuationLength() const
    {
        if (peek() != '\\')
            return 0;
        size_t length = 1;
        while (peek(length) == ' ' || peek(length) == '\t' || peek(length) == '\r')
            ++length;
        return peek(length) == '\n' ? length + 1 : 0;
    }

    bool atComment() const { return peek() == '/' && peek(1) == '*'; }

    void skipComment()
    {
        int start = line_;
        advance();
        advance();
        while (!(peek() == '*' && peek(1) == '/')) {
            if (atEnd())
                fail(start, "comment is not closed");
            advance();
        }
        advance();
        advance();
    }

    // Skip spaces, comments and continuations; a bare newline stops the skip when asked.
    void skipBlank(bool stopAtNewline)
    {
        while (!atEnd()) {
            char c = peek();
            if (c == ' ' || c == '\t' || c == '\r') {
                advance();
            } else if (c == '\n') {
                if (stopAtNewline)
                    return;
                advance();
            } else if (size_t length = continuationLength()) {
                for (size_t i = 0; i < length; ++i)
                    advance();
            } else if (atComment()) {
                skipComment();
            } else {
                return;
            }
        }
    }

    bool isWordCharacter(char c) const
    {
        if (std::isspace(static_cast<unsigned char>(c)) || c == '\0')
            return false;
        if (c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"')
            return false;
        return !atComment() && continuationLength() == 0;
    }

    std::string readWord()
    {
        std::string word;
        while (!atEnd() && isWordCharacter(peek())) {
            word += peek();
            advance();
        }
        if (word.empty()) {
            if (atEnd())
                fail(line_, "unexpected end of file");
            fail(line_, std::string("unexpected '") + peek() + "'");
        }
        return word;
    }

    std::string readQuoted()
    {
        int start = line_;
        advance();
        std::string value;
        while (true) {
            if (atEnd() || peek() == '\n')
                fail(start, "string is not closed");
            if (size_t length = continuationLength()) {
                for (size_t i = 0; i < length; ++i)
                    advance();
                continue;
            }
            char c = peek();
            advance();
            if (c == '"')
                return value;
            if (c == '\\' && peek() == '"') {
                value += '"';
                advance();
                continue;
            }
            value += c;
        }
    }

    void parseStatement(LibertyGroup& parent)
    {
        int line = line_;
        std::string name = readWord();
        skipBlank(false);

        if (peek() == ':') {
            advance();
            parent.simpleAttributes.push_back(parseSimpleValue(name, line));
            return;
        }
        if (peek() != '(')
            fail(line, "expected ':' or '(' after '" + name + "'");

        advance();
        std::string text;
        std::vector<std::string> values = readArguments(name, line, text);
        skipBlank(false);

        if (peek() == '{') {
            advance();
            LibertyGroup group;
            group.type = name;
            group.arguments = std::move(values);
            group.line = line;
            group.source = source_;
            parseGroupBody(group);
            parent.children.push_back(std::move(group));
            return;
        }
        if (peek() != ';')
            fail(line, "missing ';' after " + name + " (" + text + ")");
        advance();

        if (name == "define" && values.size() != 3)
            fail(line, "define needs a name, a group and a type");
        parent.complexAttributes.push_back({name, std::move(values), text, line});
    }

    LibertySimpleAttribute parseSimpleValue(const std::string& name, int line)
    {
        LibertySimpleAttribute attribute;
        attribute.name = name;
        attribute.line = line;
        skipBlank(true);

        if (peek() == '"') {
            attribute.value = readQuoted();
            attribute.quoted = true;
            skipBlank(true);
            if (peek() != ';')
                fail(line, "missing ';' after attribute '" + name + "'");
            advance();
            return attribute;
        }

        std::string raw;
        while (true) {
            if (atEnd() || peek() == '\n' || peek() == '{' || peek() == '}')
                fail(line, "missing ';' after attribute '" + name + "'");
            if (peek() == ';')
                break;
            if (continuationLength() || atComment()) {
                skipBlank(true);
                raw += ' ';
                continue;
            }
            raw += peek();
            advance();
        }
        advance();
        attribute.value = trim(raw);
        if (attribute.value.empty())
            fail(line, "attribute '" + name + "' has no value");
        return attribute;
    }

    std::vector<std::string> readArguments(const std::string& name, int line, std::string& text)
    {
        std::vector<std::string> values;
        skipBlank(false);
        if (peek() == ')') {
            advance();
            return values;
        }

        while (true) {
            skipBlank(false);
            if (atEnd())
                fail(line, "'(' after '" + name + "' is not closed");

            std::string written;
            if (peek() == '"') {
                std::string value = readQuoted();
                written = "\"" + value + "\"";
                values.push_back(value);
            } else {
                std::string raw;
                while (!atEnd() && peek() != ',' && peek() != ')') {
                    char c = peek();
                    if (c == '\n' || c == ';' || c == '{' || c == '}' || c == '(' || c == '"')
                        fail(line, "'(' after '" + name + "' is not closed");
                    if (continuationLength() || atComment()) {
                        skipBlank(true);
                        raw += ' ';
                        continue;
                    }
                    raw += c;
                    advance();
                }
                written = trim(raw);
                values.push_back(written);
            }
            text += (text.empty() ? "" : ", ") + written;

            skipBlank(false);
            if (peek() == ',') {
                advance();
                continue;
            }
            if (peek() == ')') {
                advance();
                return values;
            }
            if (atEnd())
                fail(line, "'(' after '" + name + "' is not closed");
            fail(line, "expected ',' or ')' in the arguments of '" + name + "'");
        }
    }

    void parseGroupBody(LibertyGroup& group)
    {
        while (true) {
            skipBlank(false);
            if (atEnd())
                fail(group.line, "group " + group.type + " (" + group.name() + ") is not closed");
            if (peek() == '}') {
                advance();

                // Accept the '};' that some writers put after a group.
                skipBlank(true);
                if (peek() == ';')
                    advance();
                return;
            }
            parseStatement(group);
        }
    }
};

}  // namespace

LibertyGroup parseLiberty(const std::string& text, const std::string& source)
{
    Parser parser(text, source);
    return parser.parseFile();
}

LibertyGroup readLiberty(const std::string& path)
{
    return parseLiberty(readFile(path), path);
}

std::vector<double> parseNumberList(const std::string& text, const std::string& what)
{
    std::vector<double> numbers;
    for (const std::string& part : split(text, ',')) {
        std::string item = trim(part);
        numbers.push_back(parseNumber(item, what));
    }
    if (numbers.empty())
        throw FlowError(what + ": empty list");
    return numbers;
}

}  // namespace idle
