// Text helpers
#pragma once

#include <string>
#include <vector>

namespace idle {

std::string trim(const std::string& text);
std::string lower(std::string text);
std::vector<std::string> splitWords(const std::string& text);
std::vector<std::string> split(const std::string& text, char separator);
bool startsWith(const std::string& text, const std::string& prefix);
bool endsWith(const std::string& text, const std::string& suffix);

// Reads a whole file, transparently inflating a .gz file; throws FlowError naming the path.
std::string readFile(const std::string& path);

// Throws FlowError naming the path when it names a folder, or when a file stands where one of its
// folders should be. A step with several outputs checks them all before it writes the first.
void checkWriteTarget(const std::string& path);

// Throws FlowError naming both paths when the output is one of the inputs, by another name or a symbolic link
// too, as writing it would replace that input.
void checkWriteApart(const std::string& path, const std::vector<std::string>& inputs);

// Writes through PATH.partial and a rename, so a failed step never leaves half a file, and makes the
// missing folders. Every failure throws FlowError naming the path, leaves no PATH.partial and leaves
// an existing file at PATH as it was.
void writeFile(const std::string& path, const std::string& text);

// Parses a number with an optional SPICE scale suffix (f p n u m k meg g); throws on garbage.
double parseSpiceNumber(const std::string& text);

// Parses a plain floating-point number, the whole text; throws FlowError naming what on garbage.
double parseNumber(const std::string& text, const std::string& what);

// Replaces $NAME and ${NAME} with the environment's value; an unset name is an error.
std::string expandEnvironment(const std::string& text);

// Formats a number with the given significant digits, as Liberty and SPICE decks print them.
std::string formatNumber(double value, int digits = 6);

// Formats a number with a fixed count of decimals, as the reports' tables print them.
std::string formatFixed(double value, int decimals);

}  // namespace idle
