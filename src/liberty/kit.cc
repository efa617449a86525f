// Kit Liberty facts
#include "liberty/kit.h"

#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

const LibertySimpleAttribute& requiredSimple(const LibertyGroup& group, const std::string& name,
                                             const std::string& what)
{
    const LibertySimpleAttribute* attribute = group.simple(name);
    if (!attribute)
        throw FlowError(group.where() + ": " + what + " has no " + name);
    return *attribute;
}

double requiredNumber(const LibertyGroup& group, const std::string& name, const std::string& what)
{
    const LibertySimpleAttribute& attribute = requiredSimple(group, name, what);
    return parseNumber(attribute.value, group.source + ":" + std::to_string(attribute.line) + ": " + name);
}

std::optional<double> optionalNumber(const LibertyGroup& group, const std::string& name)
{
    const LibertySimpleAttribute* attribute = group.simple(name);
    if (!attribute)
        return std::nullopt;
    return parseNumber(attribute->value, group.source + ":" + std::to_string(attribute->line) + ": " + name);
}

const LibertyGroup& operatingConditions(const LibertyGroup& library)
{
    std::vector<const LibertyGroup*> groups = library.groups("operating_conditions");
    const LibertySimpleAttribute* chosen = library.simple("default_operating_conditions");
    if (chosen) {
        for (const LibertyGroup* group : groups)
            if (group->name() == chosen->value)
                return *group;
        throw FlowError(library.where() + ": default_operating_conditions names " + chosen->value +
                        ", which has no operating_conditions group");
    }
    if (groups.size() != 1)
        throw FlowError(library.where() + ": " + std::to_string(groups.size()) +
                        " operating_conditions groups and no default_operating_conditions");
    return *groups.front();
}

KitGrid readGrid(const LibertyGroup& timing, const std::string& table, const std::string& what)
{
    std::vector<const LibertyGroup*> found = timing.groups(table);
    if (found.empty())
        throw FlowError(timing.where() + ": " + what + " has no " + table + " table");
    if (found.size() > 1)
        throw FlowError(timing.where() + ": " + what + " has " + std::to_string(found.size()) + " " + table +
                        " tables");

    // Read the indexes of the table itself, because the kit templates hold placeholders.
    const LibertyGroup& group = *found.front();
    const LibertyComplexAttribute* index1 = group.complex("index_1");
    const LibertyComplexAttribute* index2 = group.complex("index_2");
    if (!index1 || !index2)
        throw FlowError(group.where() + ": " + table + " of " + what + " has no " + (index1 ? "index_2" : "index_1"));
    if (index1->values.size() != 1 || index2->values.size() != 1)
        throw FlowError(group.where() + ": " + table + " of " + what + " has an index that is not one quoted list");

    KitGrid grid;
    grid.slews = parseNumberList(index1->values.front(), group.where() + ": index_1 of " + what);
    grid.loads = parseNumberList(index2->values.front(), group.where() + ": index_2 of " + what);
    return grid;
}

KitPin readPin(const LibertyGroup& group, const std::string& cellName)
{
    if (group.arguments.size() != 1)
        throw FlowError(group.where() + ": cell " + cellName + " has a pin group with " +
                        std::to_string(group.arguments.size()) + " names");

    KitPin pin;
    pin.name = group.name();
    std::string what = "pin " + pin.name + " of cell " + cellName;
    pin.direction = requiredSimple(group, "direction", what).value;
    if (const LibertySimpleAttribute* function = group.simple("function"))
        pin.function = function->value;
    pin.maxTransition = optionalNumber(group, "max_transition");
    pin.maxCapacitance = optionalNumber(group, "max_capacitance");

    for (const LibertyGroup* timing : group.groups("timing")) {
        std::string related = requiredSimple(*timing, "related_pin", "a timing group of " + what).value;
        std::vector<std::string> relatedPins = splitWords(related);
        if (relatedPins.empty())
            throw FlowError(timing->where() + ": a timing group of " + what + " has an empty related_pin");

        for (const std::string& relatedPin : relatedPins) {
            KitArc arc;
            arc.relatedPin = relatedPin;
            std::string arcName = "arc " + relatedPin + " to " + pin.name + " of cell " + cellName;
            arc.sense = requiredSimple(*timing, "timing_sense", arcName).value;
            if (const LibertySimpleAttribute* type = timing->simple("timing_type"))
                arc.type = type->value;
            if (const LibertySimpleAttribute* when = timing->simple("when"))
                arc.when = when->value;
            arc.cellRise = readGrid(*timing, "cell_rise", arcName);
            arc.cellFall = readGrid(*timing, "cell_fall", arcName);
            arc.riseTransition = readGrid(*timing, "rise_transition", arcName);
            arc.fallTransition = readGrid(*timing, "fall_transition", arcName);
            pin.arcs.push_back(std::move(arc));
        }
    }
    return pin;
}

}  // namespace

const KitPin& KitCell::pin(const std::string& pinName) const
{
    for (const KitPin& item : pins)
        if (item.name == pinName)
            return item;
    throw FlowError("kit cell " + name + " has no pin " + pinName);
}

std::vector<std::string> KitCell::inputs() const
{
    std::vector<std::string> names;
    for (const KitPin& item : pins)
        if (item.direction == "input")
            names.push_back(item.name);
    return names;
}

std::vector<std::string> KitCell::outputs() const
{
    std::vector<std::string> names;
    for (const KitPin& item : pins)
        if (item.direction == "output")
            names.push_back(item.name);
    return names;
}

KitGrid KitCell::timingGrid() const
{
    const KitGrid* first = nullptr;
    for (const KitPin& item : pins) {
        for (const KitArc& arc : item.arcs) {
            for (const KitGrid* grid : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition}) {
                if (!first)
                    first = grid;
                else if (*grid != *first)
                    throw FlowError("kit cell " + name + ": the tables of arc " + arc.relatedPin + " to " +
                                    item.name + " lie on another grid than the cell's first table");
            }
        }
    }
    if (!first)
        throw FlowError("kit cell " + name + " has no timing table");
    return *first;
}

LibraryHeader readLibraryHeader(const LibertyGroup& library)
{
    if (library.type != "library")
        throw FlowError(library.where() + ": the top group is " + library.type + ", not library");

    LibraryHeader header;
    for (const LibertySimpleAttribute& attribute : library.simpleAttributes)
        header.simpleAttributes.emplace_back(attribute.name, attribute.written());
    for (const LibertyComplexAttribute& attribute : library.complexAttributes)
        header.complexAttributes.emplace_back(attribute.name, attribute.text);

    const LibertyGroup& conditions = operatingConditions(library);
    header.operatingConditionsName = conditions.name();
    for (const LibertySimpleAttribute& attribute : conditions.simpleAttributes)
        header.operatingConditions.emplace_back(attribute.name, attribute.written());

    const std::string what = "library " + library.name();
    header.nomVoltage = requiredNumber(library, "nom_voltage", what);
    header.nomTemperature = requiredNumber(library, "nom_temperature", what);
    header.nomProcess = requiredNumber(library, "nom_process", what);
    header.slewDerate = requiredNumber(library, "slew_derate_from_library", what);
    header.inputThresholdRise = requiredNumber(library, "input_threshold_pct_rise", what);
    header.inputThresholdFall = requiredNumber(library, "input_threshold_pct_fall", what);
    header.outputThresholdRise = requiredNumber(library, "output_threshold_pct_rise", what);
    header.outputThresholdFall = requiredNumber(library, "output_threshold_pct_fall", what);
    header.slewLowerRise = requiredNumber(library, "slew_lower_threshold_pct_rise", what);
    header.slewLowerFall = requiredNumber(library, "slew_lower_threshold_pct_fall", what);
    header.slewUpperRise = requiredNumber(library, "slew_upper_threshold_pct_rise", what);
    header.slewUpperFall = requiredNumber(library, "slew_upper_threshold_pct_fall", what);
    header.timeUnit = requiredSimple(library, "time_unit", what).value;
    header.leakageUnit = requiredSimple(library, "leakage_power_unit", what).value;

    const LibertyComplexAttribute* load = library.complex("capacitive_load_unit");
    if (!load)
        throw FlowError(library.where() + ": " + what + " has no capacitive_load_unit");
    if (load->values.size() != 2)
        throw FlowError(library.source + ":" + std::to_string(load->line) +
                        ": capacitive_load_unit needs a number and a unit");
    double scale = parseNumber(load->values[0], library.source + ":" + std::to_string(load->line) +
                                                    ": capacitive_load_unit");
    header.capacitanceUnit = formatNumber(scale) + load->values[1];
    return header;
}

KitLibrary::KitLibrary(const std::string& path) : path_(path), library_(readLiberty(path))
{
    header_ = readLibraryHeader(library_);
}

KitCell KitLibrary::cell(const std::string& fullName) const
{
    const LibertyGroup* group = library_.group("cell", fullName);
    if (!group)
        throw FlowError(path_ + ": no cell " + fullName + " in the kit Liberty");

    KitCell cell;
    cell.name = fullName;
    for (const LibertyGroup* pin : group->groups("pin"))
        cell.pins.push_back(readPin(*pin, fullName));
    if (cell.pins.empty())
        throw FlowError(group->where() + ": kit cell " + fullName + " has no pin");
    return cell;
}

KitLibrary readKitLibrary(const LibraryInfo& library)
{
    return KitLibrary(library.liberty);
}

}  // namespace idle
