// Text helpers
#include "common/text.h"

#include <zlib.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "common/error.h"

namespace idle {

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> splitWords(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream stream(text);
    while (std::getline(stream, part, separator))
        parts.push_back(part);
    if (!text.empty() && text.back() == separator)
        parts.push_back("");
    return parts;
}

bool startsWith(const std::string& text, const std::string& prefix)
{
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

bool endsWith(const std::string& text, const std::string& suffix)
{
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::string readFile(const std::string& path)
{
    if (!std::filesystem::exists(path))
        throw FlowError("cannot read " + path + ": no such file");
    if (endsWith(path, ".gz")) {
        gzFile file = gzopen(path.c_str(), "rb");
        if (!file)
            throw FlowError("cannot open " + path);
        std::string text;
        char buffer[1 << 16];
        int count;
        while ((count = gzread(file, buffer, sizeof buffer)) > 0)
            text.append(buffer, count);
        int status;
        gzerror(file, &status);
        gzclose(file);
        if (count < 0 || (status != Z_OK && status != Z_STREAM_END))
            throw FlowError("cannot inflate " + path + ": the file is damaged");
        return text;
    }
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw FlowError("cannot open " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void writeFile(const std::string& path, const std::string& text)
{
    std::filesystem::path target(path);
    if (target.has_parent_path())
        std::filesystem::create_directories(target.parent_path());
    std::string temporary = path + ".partial";
    {
        std::ofstream stream(temporary, std::ios::binary);
        if (!stream)
            throw FlowError("cannot write " + path);
        stream << text;
        if (!stream)
            throw FlowError("cannot write " + path);
    }
    std::filesystem::rename(temporary, target);
}

double parseSpiceNumber(const std::string& text)
{
    std::string value = lower(trim(text));
    if (value.empty())
        throw FlowError("empty number");
    const char* start = value.c_str();
    char* end = nullptr;
    double number = std::strtod(start, &end);
    if (end == start)
        throw FlowError("not a number: '" + text + "'");
    std::string suffix(end);
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},       {"g", 1e9},   {"t", 1e12}};
    for (const auto& [name, scale] : scales) {
        if (startsWith(suffix, name)) {
            number *= scale;
            suffix = suffix.substr(name.size());
            break;
        }
    }
    // Trailing letters are a unit (as in 1.8v or 5fF) and carry no scale.
    for (char c : suffix) {
        if (!std::isalpha(static_cast<unsigned char>(c)))
            throw FlowError("not a number: '" + text + "'");
    }
    if (!std::isfinite(number))
        throw FlowError("not a finite number: '" + text + "'");
    return number;
}

double parseNumber(const std::string& text, const std::string& what)
{
    std::string value = trim(text);
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(number))
        throw FlowError(what + ": '" + text + "' is not a number");
    return number;
}

std::string expandEnvironment(const std::string& text)
{
    std::string result;
    for (size_t i = 0; i < text.size();) {
        if (text[i] != '$') {
            result += text[i++];
            continue;
        }
        size_t start = i + 1;
        bool braced = start < text.size() && text[start] == '{';
        if (braced)
            ++start;
        size_t end = start;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
            ++end;
        std::string name = text.substr(start, end - start);
        if (braced) {
            if (end >= text.size() || text[end] != '}')
                throw FlowError("unclosed ${ in '" + text + "'");
            ++end;
        }
        const char* value = std::getenv(name.c_str());
        if (value)
            result += value;
        else
            throw FlowError("'" + text + "' names $" + name + ", which is not set");
        i = end;
    }
    return result;
}

std::string formatNumber(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

}  // namespace idle
