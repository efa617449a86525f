// Liberty writer
#include "liberty/writer.h"

#include <map>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

// Supply pins and their pg_type; each pin's voltage_name is its own name
const char* const supplyPins[][2] = {
    {"VPWR", "primary_power"},
    {"VGND", "primary_ground"},
    {"VPB", "nwell"},
    {"VNB", "pwell"},
};

std::string number(double value)
{
    return formatNumber(value, 8);
}

std::string numberList(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

std::string unquoted(const std::string& text)
{
    std::string value = trim(text);
    if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
        return value.substr(1, value.size() - 2);
    return value;
}

// First argument of a complex attribute's text, such as VPWR of "VPWR", 1.8
std::string firstArgument(const std::string& text)
{
    std::vector<std::string> parts = split(text, ',');
    return parts.empty() ? std::string() : unquoted(parts.front());
}

bool declaredByKit(const LibraryHeader& header, const std::string& name)
{
    for (const auto& [attribute, text] : header.complexAttributes)
        if (attribute == "define" && firstArgument(text) == name)
            return true;
    return false;
}

// Kit-tool attributes declared by define and the wire-load defaults are dropped, because the
// file carries neither those defines nor any wire_load group.
bool repeatedSimple(const LibraryHeader& header, const std::string& name)
{
    static const std::set<std::string> named = {
        "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
        "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process"};
    if (named.count(name) || name.find("_threshold_pct_") != std::string::npos)
        return true;
    if (name == "default_operating_conditions")
        return false;
    return startsWith(name, "default_") && name.find("wire_load") == std::string::npos &&
           !declaredByKit(header, name);
}

bool repeatedComplex(const std::string& name)
{
    return name == "technology" || name == "capacitive_load_unit" || name == "voltage_map";
}

void checkHeader(const LibraryModel& library)
{
    const LibraryHeader& header = library.header;
    const std::string what = "library " + library.name;

    // Check units against the model's ns, pF and nW
    if (lower(header.timeUnit) != "1ns")
        throw FlowError(what + ": time_unit " + header.timeUnit + " is not 1ns, the unit of the tables");
    if (lower(header.capacitanceUnit) != "1pf")
        throw FlowError(what + ": capacitive_load_unit " + header.capacitanceUnit + " is not 1 pf");
    if (lower(header.leakageUnit) != "1nw")
        throw FlowError(what + ": leakage_power_unit " + header.leakageUnit + " is not 1nW");

    // Check the supplies of every pg_pin have a voltage
    std::set<std::string> mapped;
    for (const auto& [attribute, text] : header.complexAttributes)
        if (attribute == "voltage_map")
            mapped.insert(firstArgument(text));
    for (const auto& supply : supplyPins)
        if (!mapped.count(supply[0]))
            throw FlowError(what + ": the header has no voltage_map for " + supply[0]);

    if (header.operatingConditionsName.empty() || header.operatingConditions.empty())
        throw FlowError(what + ": the header has no operating conditions");
}

void checkTable(const Table2D& table, const std::string& what)
{
    if (table.slews.empty() || table.loads.empty())
        throw FlowError(what + " has an empty index");
    for (const std::vector<double>* axis : {&table.slews, &table.loads})
        for (size_t i = 1; i < axis->size(); ++i)
            if (!((*axis)[i] > (*axis)[i - 1]))
                throw FlowError(what + " has an index that does not rise");
    if (table.values.size() != table.slews.size())
        throw FlowError(what + " has " + std::to_string(table.values.size()) + " rows for " +
                        std::to_string(table.slews.size()) + " slews");
    for (const std::vector<double>& row : table.values)
        if (row.size() != table.loads.size())
            throw FlowError(what + " has a row of " + std::to_string(row.size()) + " values for " +
                            std::to_string(table.loads.size()) + " loads");
}

void checkCell(const CellModel& cell)
{
    const std::string what = "cell " + cell.name;
    if (cell.area <= 0)
        throw FlowError(what + " has no area");
    if (cell.pins.empty())
        throw FlowError(what + " has no pin");

    std::set<std::string> inputs;
    for (const PinModel& pin : cell.pins)
        if (pin.direction == "input")
            inputs.insert(pin.name);

    for (const PinModel& pin : cell.pins) {
        const std::string where = what + " pin " + pin.name;
        if (pin.maxTransition <= 0)
            throw FlowError(where + " has no max_transition");

        if (pin.direction == "input") {
            if (pin.capacitance <= 0 || pin.riseCapacitance <= 0 || pin.fallCapacitance <= 0)
                throw FlowError(where + " lacks a capacitance");
            if (!pin.arcs.empty())
                throw FlowError(where + " is an input with timing arcs");
            continue;
        }
        if (pin.direction != "output")
            throw FlowError(where + " has direction '" + pin.direction + "'; only input and output are written");
        if (pin.function.empty())
            throw FlowError(where + " has no function");
        if (pin.maxCapacitance <= 0)
            throw FlowError(where + " has no max_capacitance");
        if (pin.arcs.empty())
            throw FlowError(where + " has no timing arc");

        for (const TimingArc& arc : pin.arcs) {
            const std::string arcName = what + " arc " + arc.relatedPin + " to " + pin.name;
            if (!inputs.count(arc.relatedPin))
                throw FlowError(arcName + ": " + arc.relatedPin + " is not an input of the cell");
            if (arc.sense != "positive_unate" && arc.sense != "negative_unate" && arc.sense != "non_unate")
                throw FlowError(arcName + " has timing_sense '" + arc.sense + "'");
            checkTable(arc.cellRise, arcName + " cell_rise");
            checkTable(arc.cellFall, arcName + " cell_fall");
            checkTable(arc.riseTransition, arcName + " rise_transition");
            checkTable(arc.fallTransition, arcName + " fall_transition");
        }
    }

    for (const LeakageState& state : cell.leakage)
        if (state.when.empty())
            throw FlowError(what + " has a leakage state with no when");
}

class Templates {
public:
    explicit Templates(const LibraryModel& library)
    {
        std::map<std::pair<size_t, size_t>, int> perSize;
        for (const CellModel& cell : library.cells)
            for (const PinModel& pin : cell.pins)
                for (const TimingArc& arc : pin.arcs)
                    for (const Table2D* table : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition}) {
                        Key key{table->slews, table->loads};
                        if (names_.count(key))
                            continue;
                        int count = ++perSize[{key.first.size(), key.second.size()}];
                        std::string name = "delay_" + std::to_string(key.first.size()) + "x" +
                                           std::to_string(key.second.size());
                        if (count > 1)
                            name += "_" + std::to_string(count);
                        names_[key] = name;
                        order_.push_back(key);
                    }
    }

    const std::string& name(const Table2D& table) const { return names_.at({table.slews, table.loads}); }

    void write(std::ostream& out) const
    {
        for (const Key& key : order_) {
            out << "  lu_table_template (\"" << names_.at(key) << "\") {\n"
                << "    variable_1 : input_net_transition ;\n"
                << "    variable_2 : total_output_net_capacitance ;\n"
                << "    index_1 (\"" << numberList(key.first) << "\") ;\n"
                << "    index_2 (\"" << numberList(key.second) << "\") ;\n"
                << "  }\n";
        }
    }

private:
    using Key = std::pair<std::vector<double>, std::vector<double>>;
    std::map<Key, std::string> names_;
    std::vector<Key> order_;
};

void writeHeader(std::ostream& out, const LibraryHeader& header)
{
    // Repeat the kit's units, thresholds, derate and defaults in kit order
    for (const auto& [name, text] : header.complexAttributes)
        if (name == "technology")
            out << "  technology (" << text << ") ;\n";
    for (const auto& [name, value] : header.simpleAttributes)
        if (repeatedSimple(header, name))
            out << "  " << name << " : " << value << " ;\n";
    for (const auto& [name, text] : header.complexAttributes)
        if (repeatedComplex(name) && name != "technology")
            out << "  " << name << " (" << text << ") ;\n";

    // Write the operating conditions ahead of the default that names them
    out << "  operating_conditions (\"" << header.operatingConditionsName << "\") {\n";
    for (const auto& [name, value] : header.operatingConditions)
        out << "    " << name << " : " << value << " ;\n";
    out << "  }\n";
    out << "  default_operating_conditions : \"" << header.operatingConditionsName << "\" ;\n";
}

void writeTable(std::ostream& out, const char* kind, const Table2D& table, const Templates& templates)
{
    const std::string indent = "        ";
    out << indent << kind << " (\"" << templates.name(table) << "\") {\n"
        << indent << "  index_1 (\"" << numberList(table.slews) << "\") ;\n"
        << indent << "  index_2 (\"" << numberList(table.loads) << "\") ;\n"
        << indent << "  values (";
    for (size_t i = 0; i < table.values.size(); ++i)
        out << (i ? indent + "    " : std::string()) << "\"" << numberList(table.values[i]) << "\""
            << (i + 1 < table.values.size() ? ", \\\n" : ") ;\n");
    out << indent << "}\n";
}

void writePin(std::ostream& out, const PinModel& pin, const Templates& templates)
{
    out << "    pin (\"" << pin.name << "\") {\n"
        << "      direction : " << pin.direction << " ;\n";
    if (pin.direction == "input") {
        out << "      capacitance : " << number(pin.capacitance) << " ;\n"
            << "      rise_capacitance : " << number(pin.riseCapacitance) << " ;\n"
            << "      fall_capacitance : " << number(pin.fallCapacitance) << " ;\n";
    } else {
        out << "      function : \"" << pin.function << "\" ;\n"
            << "      max_capacitance : " << number(pin.maxCapacitance) << " ;\n";
    }
    out << "      max_transition : " << number(pin.maxTransition) << " ;\n"
        << "      related_power_pin : \"VPWR\" ;\n"
        << "      related_ground_pin : \"VGND\" ;\n";

    for (const TimingArc& arc : pin.arcs) {
        out << "      timing () {\n"
            << "        related_pin : \"" << arc.relatedPin << "\" ;\n"
            << "        timing_sense : " << arc.sense << " ;\n"
            << "        timing_type : combinational ;\n";
        if (!arc.when.empty() && arc.when != "1")
            out << "        when : \"" << arc.when << "\" ;\n";
        writeTable(out, "cell_rise", arc.cellRise, templates);
        writeTable(out, "cell_fall", arc.cellFall, templates);
        writeTable(out, "rise_transition", arc.riseTransition, templates);
        writeTable(out, "fall_transition", arc.fallTransition, templates);
        out << "      }\n";
    }
    out << "    }\n";
}

void writeCell(std::ostream& out, const CellModel& cell, const Templates& templates)
{
    out << "\n  cell (\"" << cell.name << "\") {\n"
        << "    area : " << number(cell.area) << " ;\n"
        << "    cell_leakage_power : " << number(cell.cellLeakage) << " ;\n";
    for (const LeakageState& state : cell.leakage)
        out << "    leakage_power () {\n"
            << "      when : \"" << state.when << "\" ;\n"
            << "      value : " << number(state.power) << " ;\n"
            << "    }\n";
    for (const auto& supply : supplyPins)
        out << "    pg_pin (\"" << supply[0] << "\") {\n"
            << "      pg_type : " << supply[1] << " ;\n"
            << "      voltage_name : \"" << supply[0] << "\" ;\n"
            << "    }\n";
    for (const PinModel& pin : cell.pins)
        writePin(out, pin, templates);
    out << "  }\n";
}

}  // namespace

std::string libertyText(const LibraryModel& library)
{
    if (library.name.empty())
        throw FlowError("the library has no name");
    if (library.generator.empty() || library.generator.find("*/") != std::string::npos ||
        library.generator.find('\n') != std::string::npos)
        throw FlowError("library " + library.name + ": the generator text must be one line without */");
    if (library.cells.empty())
        throw FlowError("library " + library.name + " has no cell");
    checkHeader(library);

    std::set<std::string> names;
    for (const CellModel& cell : library.cells) {
        if (!names.insert(cell.name).second)
            throw FlowError("library " + library.name + " holds cell " + cell.name + " twice");
        checkCell(cell);
    }

    std::ostringstream out;
    out << "/* " << library.generator << " */\n"
        << "library (\"" << library.name << "\") {\n";
    writeHeader(out, library.header);

    Templates templates(library);
    templates.write(out);
    for (const CellModel& cell : library.cells)
        writeCell(out, cell, templates);
    out << "}\n";
    return out.str();
}

void writeLiberty(const std::string& path, const LibraryModel& library)
{
    writeFile(path, libertyText(library));
}

}  // namespace idle
