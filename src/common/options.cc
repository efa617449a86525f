// Command-line checks
#include "common/options.h"

#include <cctype>
#include <cerrno>
#include <cstdlib>

namespace idle {

CLI::Validator countValidator(const std::string& what, unsigned long long least, unsigned long long most)
{
    auto check = [what, least, most](std::string& text) -> std::string {
        std::string range = "from " + std::to_string(least) + " to " + std::to_string(most);
        bool digits = !text.empty();
        for (char letter : text)
            digits = digits && std::isdigit(static_cast<unsigned char>(letter));
        if (!digits)
            return what + " must be a whole number " + range + ", not '" + text + "'";
        errno = 0;
        unsigned long long value = std::strtoull(text.c_str(), nullptr, 10);
        if (errno == ERANGE || value < least || value > most)
            return what + " must lie " + range + ", not " + text;
        return "";
    };
    return CLI::Validator(check, "COUNT");
}

}  // namespace idle
