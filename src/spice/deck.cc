// SPICE deck templates
#include "spice/deck.h"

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
    return std::filesystem::absolute(path).lexically_normal().string();
}

std::string deckNumber(double value)
{
    return formatNumber(value, 9);
}

std::map<std::string, std::string> modelFields(const SpiceModels& models)
{
    return {{"models", deckPath(models.library)},
            {"section", models.section},
            {"options", deckPath(models.options)},
            {"temperature", formatNumber(models.temperature, 6)}};
}

}  // namespace idle
