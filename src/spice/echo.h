// Lines that decks echo
#pragma once

#include <string>
#include <vector>

namespace idle {

// One line "TAG INDEX FIELD..." of a run's log
struct EchoLine {
    size_t index = 0;
    std::vector<std::string> fields;  // the words after the index
    std::string log;                  // FOLDER/run.log, for messages

    // A field as a number; garbage throws FlowError naming the log and `what`.
    double number(size_t field, const std::string& what) const;
};

// Every line of the log that starts with the tag, in log order. Each must hold exactly `fields` words
// after a whole-number index below `count`; any other line of the tag throws FlowError naming the log.
// Lines of other tags are left alone, so one log can carry several kinds.
std::vector<EchoLine> readEchoLines(const std::string& log, const std::string& tag, size_t fields, size_t count,
                                    const std::string& folder);

}  // namespace idle
