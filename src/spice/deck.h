// SPICE deck templates
#pragma once

#include <map>
#include <string>
#include <vector>

#include "common/project.h"

namespace idle {

// The options line that every deck includes, below the project root.
inline const std::string optionsDeck = "decks/options.spice";

// What every deck states first: the lines that load the models, the shared options deck and the temperature.
struct SpiceModels {
    std::string lines;       // modelLines() of the project, or another deck's own model lines
    std::string options;     // the options deck
    double temperature = 0;  // C
};

// The lines that load the kit's FET models: the .param lines of `section` in the model library, then each
// .include of the section whose path matches one of `files` (shell patterns, as the section writes its paths),
// in the section's order and with absolute paths. Bipolar, diode, passive and legacy models are left out,
// because loading them costs about 9 s a run against 0.16 s. A missing library or section, a pattern that
// matches no include of the section, and a line of the section that is no comment, .param or .include throw
// FlowError naming the library.
std::string modelLines(const std::string& library, const std::string& section, const std::vector<std::string>& files);

// The project's FET models and the shared options deck, at a temperature.
SpiceModels projectModels(const Project& project, double temperature);

// Fills every {{KEY}} of a template; an unclosed field or a key that was not given throws FlowError.
std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values);

// The text of decks/NAME, below the project root, which is where every step runs.
std::string deckTemplate(const std::string& name);

// A file as a deck names it inside double quotes: absolute and normal, because ngspice runs in a folder of
// its own. A quoted path in ngspice 45 ends at a double quote and its line at a line feed or carriage return,
// so a path holding one of these throws FlowError naming the path and the character.
std::string deckPath(const std::string& path);

// A voltage, time, capacitance or charge as a deck writes it, to nine significant digits.
std::string deckNumber(double value);

// The fields models, options and temperature of a deck template.
std::map<std::string, std::string> modelFields(const SpiceModels& models);

}  // namespace idle
