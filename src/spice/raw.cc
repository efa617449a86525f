// ngspice binary raw files
#include "spice/raw.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string_view>

#include "common/error.h"
#include "common/text.h"

namespace idle {

static_assert(std::numeric_limits<double>::is_iec559 && sizeof(double) == 8, "raw files hold IEEE 754 doubles");

namespace {

// Quote a header line for a message
std::string shown(std::string_view line)
{
    const size_t longest = 60;
    std::string text = "'";
    for (char character : line.substr(0, longest))
        text += (character >= ' ' && character <= '~') ? character : '?';
    return text + (line.size() > longest ? "...'" : "'");
}

// Decode one little-endian double from any byte position
double decode(const char* bytes)
{
    uint64_t word = 0;
    for (int index = 7; index >= 0; --index)
        word = (word << 8) | static_cast<unsigned char>(bytes[index]);
    double value;
    std::memcpy(&value, &word, sizeof value);
    return value;
}

class RawParser {
public:
    RawParser(const std::string& bytes, const std::string& path) : bytes_(bytes), path_(path) {}

    std::vector<RawPlot> parse()
    {
        if (bytes_.empty())
            throw FlowError(path_ + ": the raw file is empty");

        std::vector<RawPlot> plots;
        while (offset_ < bytes_.size()) {
            // Refuse what cannot start another plot
            if (!plots.empty() && std::string_view(bytes_).substr(offset_, 6) != "Title:") {
                size_t left = bytes_.size() - offset_;
                throw FlowError(path_ + ": " + std::to_string(left) + (left == 1 ? " trailing byte" : " trailing bytes") +
                                " from byte " + std::to_string(offset_) + " after plot " + std::to_string(plots.size()) +
                                (left == 1 ? " is" : " are") + " not a whole plot (no Title: line)");
            }

            plotStart_ = offset_;
            line_ = 0;
            RawPlot plot = readHeader(plots.size() + 1);
            readBody(plot);
            plots.push_back(std::move(plot));
        }
        return plots;
    }

private:
    const std::string& bytes_;
    const std::string& path_;
    size_t offset_ = 0;
    size_t plotStart_ = 0;
    size_t number_ = 0;
    std::string plotName_;
    int line_ = 0;

    std::string where() const
    {
        return path_ + " plot " + std::to_string(number_) + " (byte " + std::to_string(plotStart_) +
               (plotName_.empty() ? "" : ", " + plotName_) + ")";
    }

    [[noreturn]] void fail(const std::string& message) const { throw FlowError(where() + ": " + message); }

    [[noreturn]] void failLine(const std::string& message) const
    {
        throw FlowError(where() + " header line " + std::to_string(line_) + ": " + message);
    }

    // Take the next header line without its newline; false at the end of the bytes
    bool nextLine(std::string_view& line)
    {
        if (offset_ >= bytes_.size())
            return false;
        ++line_;
        size_t end = std::min(bytes_.find('\n', offset_), bytes_.size());
        line = std::string_view(bytes_).substr(offset_, end - offset_);
        if (!line.empty() && line.back() == '\r')
            line.remove_suffix(1);
        offset_ = std::min(end + 1, bytes_.size());
        return true;
    }

    size_t count(const std::string& value, const std::string& key) const
    {
        unsigned long long number = 0;
        const char* last = value.data() + value.size();
        auto [stop, status] = std::from_chars(value.data(), last, number);
        if (value.empty() || status != std::errc() || stop != last || number > std::numeric_limits<size_t>::max())
            failLine("cannot read " + key + ": " + shown(value) + " as a count");
        return static_cast<size_t>(number);
    }

    [[noreturn]] void failAscii() const
    {
        failLine("this is an ASCII raw file (Values:); the flow writes binary raw files (set filetype=binary)");
    }

    RawPlot readHeader(size_t number)
    {
        number_ = number;
        plotName_.clear();
        RawPlot plot;
        plot.source = path_;
        plot.number = number;
        bool haveFlags = false, haveVariables = false, havePoints = false;
        size_t declared = 0;
        std::string_view line;

        // Read the keyed lines up to Variables:
        for (;;) {
            if (!nextLine(line))
                failLine("the file ends inside the header, before its Variables: and Binary: lines");
            size_t colon = line.find(':');
            if (colon == std::string_view::npos || colon == 0)
                failLine("cannot read " + shown(line) + " as 'Key: value'");
            std::string key = lower(trim(std::string(line.substr(0, colon))));
            std::string value = trim(std::string(line.substr(colon + 1)));

            if (key == "variables")
                break;
            if (key == "values")
                failAscii();
            if (key == "binary")
                failLine("Binary: comes before the Variables: list");
            if (key == "title")
                plot.title = value;
            else if (key == "plotname")
                plot.name = value;
            else if (key == "flags") {
                std::vector<std::string> flags = splitWords(lower(value));
                bool real = false;
                for (const std::string& flag : flags) {
                    real = real || flag == "real";
                    plot.complex = plot.complex || flag == "complex";
                }
                if (real == plot.complex)
                    failLine("Flags: " + shown(value) + " must name exactly one of real and complex");
                haveFlags = true;
            } else if (key == "no. variables") {
                declared = count(value, "No. Variables");
                if (declared == 0)
                    failLine("No. Variables: is 0");
                haveVariables = true;
            } else if (key == "no. points") {
                plot.points = count(value, "No. Points");
                havePoints = true;
            }
        }
        int listLine = line_;
        if (!haveFlags)
            failLine("no Flags: line before Variables:");
        if (!haveVariables)
            failLine("no No. Variables: line before Variables:");
        if (!havePoints)
            failLine("no No. Points: line before Variables:");

        // Read one indented line per variable
        for (;;) {
            if (!nextLine(line))
                failLine("the file ends inside the header, without a Binary: line");
            if (line.empty() || (line.front() != '\t' && line.front() != ' '))
                break;

            // Split on tabs, because names written from expressions can hold spaces
            std::vector<std::string> fields;
            for (const std::string& field : split(std::string(line), '\t'))
                if (!trim(field).empty())
                    fields.push_back(trim(field));
            if (fields.size() < 3)
                fields = splitWords(std::string(line));
            if (fields.size() < 3)
                failLine("cannot read the variable line " + shown(line) + " as 'INDEX NAME TYPE'");
            std::string due = std::to_string(plot.variables.size());
            if (fields[0] != due)
                failLine("variable index " + shown(fields[0]) + " where " + due + " is due");
            plot.variables.push_back(lower(fields[1]));
        }
        if (plot.variables.size() != declared)
            failLine("No. Variables: is " + std::to_string(declared) + " but the Variables: list from header line " +
                     std::to_string(listLine) + " holds " + std::to_string(plot.variables.size()));

        // Expect the body marker right after the list
        std::string marker = lower(trim(std::string(line)));
        if (marker == "values:")
            failAscii();
        if (marker != "binary:")
            failLine("expected Binary: after the variables, found " + shown(line));
        plotName_ = plot.name;
        return plot;
    }

    void readBody(RawPlot& plot)
    {
        size_t columns = plot.variables.size();
        size_t parts = plot.complex ? 2 : 1;
        size_t row = columns * parts * sizeof(double);
        size_t available = bytes_.size() - offset_;
        if (plot.points > available / row)
            fail("the body is truncated: " + std::to_string(plot.points) + " points of " + std::to_string(columns) +
                 (plot.complex ? " complex" : " real") + " variables need " + std::to_string(row) + " bytes each from byte " +
                 std::to_string(offset_) + ", but the file holds " + std::to_string(available) + " bytes there");

        // Decode every value, one pass over the rows
        plot.real.resize(plot.points * columns);
        if (plot.complex)
            plot.imaginary.resize(plot.points * columns);
        const char* data = bytes_.data() + offset_;
        for (size_t point = 0; point < plot.points; ++point)
            for (size_t variable = 0; variable < columns; ++variable) {
                size_t index = point * columns + variable;
                for (size_t part = 0; part < parts; ++part) {
                    size_t at = (index * parts + part) * sizeof(double);
                    double value = decode(data + at);
                    if (!std::isfinite(value))
                        fail("point " + std::to_string(point) + " of " + plot.variables[variable] +
                             (part ? " (imaginary part)" : "") + " at byte " + std::to_string(offset_ + at) +
                             " is not finite (" + std::to_string(value) + ")");
                    (part ? plot.imaginary : plot.real)[index] = value;
                }
            }
        offset_ += plot.points * row;
    }
};

}  // namespace

size_t RawPlot::column(const std::string& variable) const
{
    std::string wanted = lower(variable);
    for (size_t index = 0; index < variables.size(); ++index)
        if (variables[index] == wanted)
            return index;

    std::string held;
    for (const std::string& entry : variables)
        held += (held.empty() ? "" : ", ") + entry;
    throw FlowError(source + " plot " + std::to_string(number) + " (" + name + ") has no variable " + variable + "; it holds " +
                    held);
}

double RawPlot::at(size_t point, size_t variable) const
{
    if (point >= points || variable >= variables.size())
        throw FlowError(source + " plot " + std::to_string(number) + " (" + name + ") has " + std::to_string(points) +
                        " points of " + std::to_string(variables.size()) + " variables, not point " + std::to_string(point) +
                        " of variable " + std::to_string(variable));
    return real[point * variables.size() + variable];
}

std::vector<RawPlot> parseRaw(const std::string& bytes, const std::string& path)
{
    return RawParser(bytes, path).parse();
}

std::vector<RawPlot> readRawFile(const std::string& path)
{
    // Read the whole file into one buffer of its own size
    std::error_code status;
    if (!std::filesystem::exists(path, status))
        throw FlowError("cannot read " + path + ": no such file");
    if (std::filesystem::is_directory(path, status))
        throw FlowError("cannot read " + path + ": it is a folder");
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw FlowError("cannot open " + path);
    stream.seekg(0, std::ios::end);
    std::streamoff size = stream.tellg();
    if (size < 0)
        throw FlowError("cannot read " + path + ": its size is unknown");
    stream.seekg(0, std::ios::beg);
    std::string bytes(static_cast<size_t>(size), '\0');
    if (size > 0 && !stream.read(bytes.data(), size))
        throw FlowError("cannot read " + path + ": the read stopped after " + std::to_string(stream.gcount()) + " of " +
                        std::to_string(size) + " bytes");

    return parseRaw(bytes, path);
}

}  // namespace idle
