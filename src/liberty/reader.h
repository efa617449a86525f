// Liberty reader
#pragma once

#include <string>
#include <vector>

namespace idle {

// name : value ;  The value is stored without its quotes.
struct LibertySimpleAttribute {
    std::string name;
    std::string value;
    bool quoted = false;
    int line = 0;

    // The value as it stands in a Liberty file, quotes included.
    std::string written() const;
};

// name (arguments) ;  Also define (name, group, type) ;
struct LibertyComplexAttribute {
    std::string name;
    std::vector<std::string> values;  // each argument without quotes
    std::string text;                 // the argument text as written, continuations removed
    int line = 0;
};

struct LibertyGroup {
    std::string type;                    // library, cell, pin, timing, cell_rise
    std::vector<std::string> arguments;  // the names in type (...)
    std::vector<LibertySimpleAttribute> simpleAttributes;
    std::vector<LibertyComplexAttribute> complexAttributes;
    std::vector<LibertyGroup> children;
    int line = 0;
    std::string source;  // file the group was read from, for messages

    // The first argument, or an empty text for a group such as timing ().
    std::string name() const;

    // Null when absent; the last one when an attribute is repeated, as Liberty readers take it.
    const LibertySimpleAttribute* simple(const std::string& attribute) const;
    const LibertyComplexAttribute* complex(const std::string& attribute) const;

    std::vector<const LibertyGroup*> groups(const std::string& groupType) const;
    const LibertyGroup* group(const std::string& groupType, const std::string& groupName) const;

    // "path:line", for error messages.
    std::string where() const;
};

// Parses Liberty text; source names the file in every error message.
LibertyGroup parseLiberty(const std::string& text, const std::string& source);

// Reads a .lib or .lib.gz file holding one top-level group.
LibertyGroup readLiberty(const std::string& path);

// Splits a Liberty number list such as "0.01, 0.023, 0.053" into numbers; what names the list in errors.
std::vector<double> parseNumberList(const std::string& text, const std::string& what);

}  // namespace idle
