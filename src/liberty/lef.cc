// Cell area from LEF
#include "liberty/lef.h"

#include <set>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

struct Token {
    std::string text;
    int line = 0;
};

std::vector<Token> tokenize(const std::string& text)
{
    std::vector<Token> tokens;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;

        // Drop comments, which run from # to the end of the line
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);

        // Split off semicolons, which LEF also accepts without a space before them
        std::string spaced;
        for (char c : line)
            spaced += c == ';' ? std::string(" ; ") : std::string(1, c);
        for (const std::string& word : splitWords(spaced))
            tokens.push_back({word, number});
    }
    return tokens;
}

// Area of the macro whose name token is at index; index ends after its END line.
double readMacro(const std::vector<Token>& tokens, size_t& index, const std::string& path)
{
    const std::string& name = tokens[index].text;
    int start = tokens[index].line;
    std::string where = path + ":" + std::to_string(start) + ": MACRO " + name;
    ++index;

    bool sized = false;
    double area = 0;
    for (; index < tokens.size(); ++index) {
        const Token& token = tokens[index];
        if (token.text == "END" && index + 1 < tokens.size() && tokens[index + 1].text == name) {
            index += 2;
            if (!sized)
                throw FlowError(where + " has no SIZE");
            return area;
        }
        if (token.text != "SIZE")
            continue;

        if (sized)
            throw FlowError(where + " has two SIZE statements");
        std::string at = path + ":" + std::to_string(token.line) + ": SIZE of " + name;
        if (index + 4 >= tokens.size() || tokens[index + 2].text != "BY" || tokens[index + 4].text != ";")
            throw FlowError(at + " is not 'SIZE width BY height ;'");
        double width = parseNumber(tokens[index + 1].text, at + ", width");
        double height = parseNumber(tokens[index + 3].text, at + ", height");
        if (width <= 0 || height <= 0)
            throw FlowError(at + " is not positive");
        area = width * height;
        sized = true;
        index += 4;
    }
    throw FlowError(where + " has no END " + name);
}

}  // namespace

std::map<std::string, double> macroAreas(const std::string& lefPath, const std::vector<std::string>& macros)
{
    std::set<std::string> wanted(macros.begin(), macros.end());
    std::vector<Token> tokens = tokenize(readFile(lefPath));

    // Read every wanted macro once, then name the first that is missing
    std::map<std::string, double> areas;
    for (size_t index = 0; index < tokens.size();) {
        if (tokens[index].text != "MACRO" || index + 1 >= tokens.size()) {
            ++index;
            continue;
        }
        ++index;
        const std::string name = tokens[index].text;
        if (!wanted.count(name)) {
            ++index;
            continue;
        }
        if (areas.count(name))
            throw FlowError(lefPath + ":" + std::to_string(tokens[index].line) + ": MACRO " + name +
                            " is defined twice");
        areas[name] = readMacro(tokens, index, lefPath);
    }

    for (const std::string& macro : macros)
        if (!areas.count(macro))
            throw FlowError(lefPath + ": no MACRO " + macro);
    return areas;
}

double macroArea(const std::string& lefPath, const std::string& macro)
{
    return macroAreas(lefPath, {macro}).at(macro);
}

}  // namespace idle
