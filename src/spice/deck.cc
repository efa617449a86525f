// SPICE deck templates
#include "spice/deck.h"

#include <fnmatch.h>

#include <filesystem>

#include "common/error.h"
#include "common/text.h"

namespace idle {

std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values)
{
    std::string result;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            result += text.substr(position);
            break;
        }
        size_t close = text.find("}}", open);
        if (close == std::string::npos)
            throw FlowError("deck template has an unclosed {{");
        result += text.substr(position, open - position);
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            throw FlowError("deck template needs {{" + key + "}}, which was not given");
        result += found->second;
        position = close + 2;
    }
    return result;
}

std::string deckTemplate(const std::string& name)
{
    return readFile("decks/" + name);
}

std::string deckPath(const std::string& path)
{
    std::string absolute = std::filesystem::absolute(path).lexically_normal().string();
    const std::map<char, std::string> unreadable = {
        {'"', "a double quote"}, {'\n', "a line feed"}, {'\r', "a carriage return"}};
    for (char character : absolute) {
        auto found = unreadable.find(character);
        if (found != unreadable.end())
            throw FlowError("ngspice cannot read the path " + path + " in a deck: it holds " + found->second);
    }
    return absolute;
}

std::string deckNumber(double value)
{
    return formatNumber(value, 9);
}

std::string modelLines(const std::string& library, const std::string& section, const std::vector<std::string>& files)
{
    std::string text = readFile(library);
    std::filesystem::path folder = std::filesystem::path(deckPath(library)).parent_path();

    // Find the section
    std::vector<std::string> lines = split(text, '\n');
    auto opens = [&](const std::string& candidate) {
        std::vector<std::string> words = splitWords(candidate);
        return words.size() == 2 && lower(words[0]) == ".lib" && lower(words[1]) == lower(section);
    };
    size_t line = 0;
    while (line < lines.size() && !opens(lines[line]))
        ++line;
    if (line == lines.size())
        throw FlowError(library + " has no section " + section);

    // Keep its .param lines and the listed includes, in order
    std::string kept;
    std::vector<bool> used(files.size(), false);
    for (++line; line < lines.size(); ++line) {
        std::string where = library + ":" + std::to_string(line + 1);
        std::vector<std::string> words = splitWords(lines[line]);
        std::string keyword = words.empty() ? "" : lower(words[0]);
        if (words.empty() || startsWith(words[0], "*"))
            continue;
        if (keyword == ".endl")
            break;
        if (keyword == ".param") {
            kept += trim(lines[line]) + "\n";
            continue;
        }
        if ((keyword != ".include" && keyword != ".inc") || words.size() != 2)
            throw FlowError(where + ": section " + section + " holds a line that is no comment, .param or .include: " +
                            trim(lines[line]));
        std::string path = words[1];
        if (path.size() >= 2 && path.front() == '"' && path.back() == '"')
            path = path.substr(1, path.size() - 2);
        bool wanted = false;
        for (size_t k = 0; k < files.size(); ++k)
            if (fnmatch(files[k].c_str(), path.c_str(), FNM_PATHNAME) == 0)
                wanted = used[k] = true;
        if (wanted)
            kept += ".include \"" + deckPath((folder / path).string()) + "\"\n";
    }
    if (line == lines.size())
        throw FlowError(library + ": section " + section + " has no .endl");

    // Refuse a listed file that the section does not include
    for (size_t k = 0; k < files.size(); ++k)
        if (!used[k])
            throw FlowError(library + ": section " + section + " includes no file that matches " + files[k]);
    if (!kept.empty())
        kept.pop_back();
    return kept;
}

SpiceModels projectModels(const Project& project, double temperature)
{
    return {modelLines(project.models, project.modelSection, project.modelFiles), optionsDeck, temperature};
}

std::map<std::string, std::string> modelFields(const SpiceModels& models)
{
    return {{"models", models.lines},
            {"options", deckPath(models.options)},
            {"temperature", formatNumber(models.temperature, 6)}};
}

}  // namespace idle
