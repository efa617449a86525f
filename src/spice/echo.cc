// Lines that decks echo
#include "spice/echo.h"

#include <cmath>

#include "common/error.h"
#include "common/text.h"

namespace idle {

double EchoLine::number(size_t field, const std::string& what) const
{
    return parseNumber(fields.at(field), log + " " + what);
}

std::vector<EchoLine> readEchoLines(const std::string& log, const std::string& tag, size_t fields, size_t count,
                                    const std::string& folder)
{
    std::string name = folder + "/run.log";
    std::vector<EchoLine> lines;
    for (const std::string& line : split(log, '\n')) {
        if (!startsWith(line, tag + " "))
            continue;
        auto words = splitWords(line);
        if (words.size() != fields + 2)
            throw FlowError("unreadable line '" + line + "' in " + name);

        // Take the index, a whole number below the count
        double index = parseNumber(words[1], name + " index");
        if (index < 0 || index >= count || index != std::floor(index))
            throw FlowError("index out of range in " + name + ": '" + words[1] + "'");
        lines.push_back({static_cast<size_t>(index), {words.begin() + 2, words.end()}, name});
    }
    return lines;
}

}  // namespace idle
