// SPICE deck templates
#pragma once

#include <map>
#include <string>

namespace idle {

// The options line that every deck includes, below the project root.
inline const std::string optionsDeck = "decks/options.spice";

// Model library, its section, the shared options deck and the temperature, which every deck states first.
struct SpiceModels {
    std::string library, section, options;
    double temperature = 0;  // C
};

// Fills every {{KEY}} of a template; an unclosed field or a key that was not given throws FlowError.
std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values);

// The text of decks/NAME, below the project root, which is where every step runs.
std::string deckTemplate(const std::string& name);

// A file as a deck names it: absolute and normal, because ngspice runs in a folder of its own.
std::string deckPath(const std::string& path);

// A voltage, time, capacitance or charge as a deck writes it, to nine significant digits.
std::string deckNumber(double value);

// The fields models, section, options and temperature of a deck template.
std::map<std::string, std::string> modelFields(const SpiceModels& models);

}  // namespace idle
