// Text helpers
#include "common/text.h"

#include <zlib.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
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

void checkWriteTarget(const std::string& path)
{
    namespace fs = std::filesystem;
    fs::path target(path);
    if (path.empty() || !target.has_filename())
        throw FlowError("cannot write '" + path + "': the path names no file");
    std::error_code status;
    if (fs::is_directory(target, status))
        throw FlowError("cannot write " + path + ": it is a folder");

    // Find the nearest folder above that exists
    for (fs::path above = target.parent_path(); !above.empty(); above = above.parent_path()) {
        if (fs::exists(fs::symlink_status(above, status))) {
            if (!fs::is_directory(above, status))
                throw FlowError("cannot write " + path + ": " + above.string() + " is not a folder");
            return;
        }
        if (above == above.parent_path())
            return;
    }
}

void checkWriteApart(const std::string& path, const std::vector<std::string>& inputs)
{
    namespace fs = std::filesystem;
    auto resolved = [](const std::string& name) {
        std::error_code status;
        fs::path found = fs::weakly_canonical(name, status);
        return status ? fs::absolute(name).lexically_normal() : found;
    };

    // Compare the resolved names, then the files themselves for a hard link
    fs::path target = resolved(path);
    for (const std::string& input : inputs) {
        std::error_code status;
        if (resolved(input) == target || fs::equivalent(path, input, status))
            throw FlowError("cannot write " + path + ": it is the input " + input + ", which it would replace");
    }
}

void writeFile(const std::string& path, const std::string& text)
{
    namespace fs = std::filesystem;
    checkWriteTarget(path);

    // Write the temporary file and rename it; remove it on any failure
    std::string temporary = path + ".partial";
    auto reason = [] { return errno != 0 ? std::string(std::strerror(errno)) : std::string("the write failed"); };
    std::error_code ignored;
    try {
        fs::path target(path);
        if (target.has_parent_path())
            fs::create_directories(target.parent_path());
        errno = 0;
        std::ofstream stream(temporary, std::ios::binary);
        if (!stream)
            throw FlowError("cannot write " + path + ": " + reason());
        stream << text;
        stream.close();
        if (!stream)
            throw FlowError("cannot write " + path + ": " + reason());
        fs::rename(temporary, target);
    } catch (const fs::filesystem_error& error) {
        fs::remove(temporary, ignored);
        throw FlowError("cannot write " + path + ": " + error.code().message());
    } catch (const FlowError&) {
        fs::remove(temporary, ignored);
        throw;
    }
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

std::string formatFixed(double value, int decimals)
{
    // Size the text first, because a large value has as many digits as its magnitude
    int length = std::snprintf(nullptr, 0, "%.*f", decimals, value);
    std::string text(static_cast<size_t>(std::max(length, 0)) + 1, '\0');
    std::snprintf(text.data(), text.size(), "%.*f", decimals, value);
    text.resize(static_cast<size_t>(std::max(length, 0)));
    return text;
}

std::string formatNumber(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

}  // namespace idle
