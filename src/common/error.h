// Flow errors
#pragma once

#include <stdexcept>
#include <string>

namespace idle {

// Every step stops with one of these; the message names the cell, arc, device or file at fault.
class FlowError : public std::runtime_error {
public:
    explicit FlowError(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace idle
