// Cell netlists
#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <mutex>
#include <optional>
#include <set>
#include <toml++/toml.hpp>

#include "ageing/shifts.h"
#include "common/config.h"
#include "common/error.h"
#include "common/text.h"

namespace idle {

namespace {

const std::string modelPrefix = "sky130_fd_pr__";

struct Line {
    int number = 0;  // first physical line, counted from 1
    std::string text;
};

// Join continuation lines and drop comments and blank lines
std::vector<Line> logicalLines(const std::string& text)
{
    std::vector<Line> lines;
    int number = 0;
    for (const std::string& raw : split(text, '\n')) {
        ++number;
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*')
            continue;
        if (line[0] == '+') {
            if (lines.empty())
                throw FlowError("line " + std::to_string(number) + " continues nothing");
            lines.back().text += " " + trim(line.substr(1));
            continue;
        }
        lines.push_back({number, line});
    }
    return lines;
}

bool isCommand(const std::string& word, const std::string& command)
{
    return lower(word) == command;
}

std::string modelBase(const std::string& model)
{
    return startsWith(model, modelPrefix) ? model.substr(modelPrefix.size()) : model;
}

// Read one MOSFET card, kit or written
Transistor parseDevice(const std::vector<std::string>& words, bool cdl, const std::string& where)
{
    Transistor device;
    device.name = words.at(0);
    std::string at = where + ": device " + device.name;

    std::vector<std::string> positional;
    std::vector<std::pair<std::string, std::string>> values;
    for (size_t i = 1; i < words.size(); ++i) {
        size_t equals = words[i].find('=');
        if (equals == std::string::npos) {
            if (!values.empty())
                throw FlowError(at + " has '" + words[i] + "' after its parameters");
            positional.push_back(words[i]);
            continue;
        }
        std::string key = lower(words[i].substr(0, equals));
        std::string value = words[i].substr(equals + 1);
        if (key.empty() || value.empty())
            throw FlowError(at + " has a garbled parameter '" + words[i] + "'");
        values.emplace_back(key, value);
    }
    if (positional.size() != 5)
        throw FlowError(at + " has " + std::to_string(static_cast<int>(positional.size()) - 1) +
                        " nodes where a MOSFET has 4 (drain gate source body)");

    device.drain = positional[0];
    device.gate = positional[1];
    device.source = positional[2];
    device.body = positional[3];
    device.model = cdl && !startsWith(positional[4], modelPrefix) ? modelPrefix + positional[4] : positional[4];
    std::string base = modelBase(device.model);
    if (startsWith(base, "nfet"))
        device.pfet = false;
    else if (startsWith(base, "pfet"))
        device.pfet = true;
    else
        throw FlowError(at + " uses model " + device.model + ", which is no nfet or pfet");

    // Keep the parameters ngspice takes
    double m = 1, mult = 1;
    bool hasWidth = false, hasLength = false;
    std::set<std::string> seen;
    device.deviceType = base;
    for (const auto& [key, text] : values) {
        if (cdl && (key == "topography" || key == "area" || key == "perim"))
            continue;
        if (!seen.insert(key).second)
            throw FlowError(at + " gives " + key + " twice");
        double value;
        try {
            value = parseSpiceNumber(text);
        } catch (const FlowError&) {
            throw FlowError(at + " has " + key + "='" + text + "', which is not a number");
        }
        std::string written = formatNumber(value, 9);
        device.parameters.emplace_back(key, written);
        if (key == "m")
            m = value;
        else if (key == "mult")
            mult = value;
        else
            device.deviceType += "_" + key + written;
        if (key == "w") {
            device.width = value;
            hasWidth = true;
        } else if (key == "l") {
            device.length = value;
            hasLength = true;
        }
    }
    if (!hasWidth || !hasLength)
        throw FlowError(at + " has no " + std::string(hasWidth ? "l" : "w"));
    if (!(device.width > 0) || !(device.length > 0))
        throw FlowError(at + " has a width or length that is not positive");
    if (!(m > 0) || !(mult > 0))
        throw FlowError(at + " has a multiplier that is not positive");
    device.multiplier = m * mult;
    return device;
}

// The body lines of one .subckt, as words
struct Subcircuit {
    std::string name;
    int line = 0;
    std::vector<std::string> ports;
    std::vector<std::pair<int, std::vector<std::string>>> cards;
};

std::map<std::string, Subcircuit> subcircuits(const std::string& text, const std::string& path)
{
    std::map<std::string, Subcircuit> found;
    Subcircuit* open = nullptr;
    for (const Line& line : logicalLines(text)) {
        std::vector<std::string> words = splitWords(line.text);
        std::string where = path + ":" + std::to_string(line.number);
        if (isCommand(words[0], ".subckt")) {
            if (open)
                throw FlowError(where + ": .subckt inside " + open->name + ", which has no .ends");
            if (words.size() < 2)
                throw FlowError(where + ": .subckt without a name");
            Subcircuit cell;
            cell.name = words[1];
            cell.line = line.number;
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos)
                    throw FlowError(where + ": .subckt " + cell.name + " has a parameter, which a cell never has");
                cell.ports.push_back(words[i]);
            }
            if (found.count(cell.name))
                throw FlowError(where + ": .subckt " + cell.name + " is defined twice");
            open = &(found[cell.name] = cell);
        } else if (isCommand(words[0], ".ends")) {
            if (!open)
                throw FlowError(where + ": .ends without a .subckt");
            open = nullptr;
        } else if (open) {
            open->cards.emplace_back(line.number, words);
        }
    }
    if (open)
        throw FlowError(path + ": .subckt " + open->name + " (line " + std::to_string(open->line) + ") has no .ends");
    return found;
}

// Parse each kit netlist once
const std::map<std::string, Subcircuit>& kitSubcircuits(const LibraryInfo& library)
{
    static std::mutex guard;
    static std::map<std::string, std::map<std::string, Subcircuit>> cache;
    std::lock_guard<std::mutex> lock(guard);
    auto known = cache.find(library.netlist);
    if (known != cache.end())
        return known->second;
    return cache[library.netlist] = subcircuits(readFile(library.netlist), library.netlist);
}

void checkCell(const CellNetlist& cell, const std::string& path)
{
    if (cell.transistors.empty())
        throw FlowError(path + ": cell " + cell.name + " has no transistors");
    std::set<std::string> names, ports(cell.ports.begin(), cell.ports.end());
    if (ports.size() != cell.ports.size())
        throw FlowError(path + ": cell " + cell.name + " lists a port twice");
    for (const Transistor& device : cell.transistors)
        if (!names.insert(device.name).second)
            throw FlowError(path + ": cell " + cell.name + " has two devices named " + device.name);
    for (const char* supply : {"VPWR", "VGND"})
        if (!ports.count(supply))
            throw FlowError(path + ": cell " + cell.name + " has no " + supply + " port");
}

std::string instanceName(const std::string& name)
{
    return !name.empty() && (name[0] == 'X' || name[0] == 'x') ? name : "X" + name;
}

// A written CDL device is XMMN0 and reads back as MMN0; hd instances already start with X and never with XM.
std::string kitName(const std::string& instance)
{
    if (instance.size() > 2 && (instance[0] == 'X' || instance[0] == 'x') && (instance[1] == 'M' || instance[1] == 'm'))
        return instance.substr(1);
    return instance;
}

}  // namespace

bool isSupply(const std::string& net)
{
    return net == "VPWR" || net == "VGND" || net == "VPB" || net == "VNB";
}

std::string agedGateNode(const std::string& transistor)
{
    return "age_" + transistor;
}

std::string agedSourceName(const std::string& transistor)
{
    return "Vage_" + transistor;
}

namespace {

// Signal ports of a cell: those that reach a drain or source, or else only gates
std::vector<std::string> signalPorts(const CellNetlist& cell, bool outputs)
{
    std::vector<std::string> pins;
    for (const std::string& port : cell.ports) {
        if (isSupply(port))
            continue;
        bool gate = false, channel = false;
        for (const Transistor& device : cell.transistors) {
            gate = gate || device.gate == port;
            channel = channel || device.drain == port || device.source == port;
        }
        if (!gate && !channel)
            throw FlowError("port " + port + " of " + cell.name + " reaches no device");
        if (channel == outputs)
            pins.push_back(port);
    }
    return pins;
}

}  // namespace

std::vector<std::string> CellNetlist::inputPins() const
{
    return signalPorts(*this, false);
}

std::vector<std::string> CellNetlist::outputPins() const
{
    return signalPorts(*this, true);
}

std::vector<std::string> CellNetlist::stackNets() const
{
    std::vector<std::string> nets;
    for (const Transistor& device : transistors)
        for (const std::string& net : {device.drain, device.source}) {
            bool port = std::find(ports.begin(), ports.end(), net) != ports.end();
            bool gated = std::any_of(transistors.begin(), transistors.end(),
                                     [&net](const Transistor& other) { return other.gate == net; });
            if (!port && !gated && std::find(nets.begin(), nets.end(), net) == nets.end())
                nets.push_back(net);
        }
    return nets;
}

const Transistor& CellNetlist::transistor(const std::string& wanted) const
{
    for (const Transistor& device : transistors)
        if (device.name == wanted)
            return device;
    throw FlowError("cell " + name + " has no transistor " + wanted);
}

bool kitHasCell(const LibraryInfo& library, const std::string& fullName)
{
    return kitSubcircuits(library).count(fullName) > 0;
}

bool kitHasLibrary(const LibraryInfo& library)
{
    const auto& cells = kitSubcircuits(library);
    std::string prefix = fullCellName(library.name, "");
    auto first = cells.lower_bound(prefix);
    return first != cells.end() && startsWith(first->first, prefix);
}

CellNetlist readKitCell(const LibraryInfo& library, const std::string& fullName)
{
    const auto& cells = kitSubcircuits(library);
    auto found = cells.find(fullName);
    if (found == cells.end())
        throw FlowError(library.netlist + ": no cell " + fullName);

    bool cdl = library.netlistForm == "cdl";
    char letter = cdl ? 'm' : 'x';
    CellNetlist cell;
    cell.name = fullName;
    cell.ports = found->second.ports;
    for (const auto& [number, words] : found->second.cards) {
        std::string where = library.netlist + ":" + std::to_string(number);
        if (std::tolower(static_cast<unsigned char>(words[0][0])) != letter)
            throw FlowError(where + ": cell " + fullName + " holds '" + words[0] + "', which is no " +
                            (cdl ? "M" : "X") + " transistor");
        cell.transistors.push_back(parseDevice(words, cdl, where));
    }
    checkCell(cell, library.netlist);
    return cell;
}

CellNetlist readCellNetlist(const std::string& path, std::map<std::string, double>& shifts)
{
    std::string text = readFile(path);
    if (!startsWith(text, "*") || text.substr(0, text.find('\n')).find("idle-stress") == std::string::npos)
        throw FlowError(path + ": the first line does not name idle-stress as the generator");

    std::map<std::string, Subcircuit> cells;
    try {
        cells = subcircuits(text, path);
    } catch (const FlowError& error) {
        std::string message = error.what();
        throw FlowError(startsWith(message, path) ? message : path + ": " + message);
    }
    if (cells.size() != 1)
        throw FlowError(path + ": holds " + std::to_string(cells.size()) + " cells where one is expected");
    bool inside = false;
    for (const Line& line : logicalLines(text)) {
        std::string word = lower(splitWords(line.text)[0]);
        if (word == ".subckt" || word == ".ends")
            inside = word == ".subckt";
        else if (inside ? word[0] != 'x' && word[0] != 'v' : word != ".end")
            throw FlowError(path + ":" + std::to_string(line.number) + ": unexpected '" + line.text + "'");
    }

    const Subcircuit& body = cells.begin()->second;
    CellNetlist cell;
    cell.name = body.name;
    cell.ports = body.ports;
    std::map<std::string, std::pair<std::string, double>> sources;  // {inner node: (net, value)}
    for (const auto& [number, words] : body.cards) {
        std::string where = path + ":" + std::to_string(number);
        char letter = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
        if (letter == 'x') {
            Transistor device = parseDevice(words, false, where);
            device.name = kitName(device.name);
            cell.transistors.push_back(device);
        } else if (letter == 'v') {
            if (words.size() != 4)
                throw FlowError(where + ": source " + words[0] + " needs two nodes and a value");
            double value = parseNumber(words[3], where + ": value of " + words[0]);
            if (!sources.emplace(words[1], std::make_pair(words[2], value)).second)
                throw FlowError(where + ": node " + words[1] + " is driven by two sources");
            if (!startsWith(words[1], "age_") || words[0] != agedSourceName(words[1].substr(4)))
                throw FlowError(where + ": source " + words[0] + " is no gate shift source");
        } else {
            throw FlowError(where + ": cell " + cell.name + " holds '" + words[0] + "', which is no X transistor");
        }
    }

    // Fold the gate sources back onto the cell's nets
    shifts.clear();
    for (Transistor& device : cell.transistors) {
        auto source = sources.find(device.gate);
        if (source == sources.end())
            continue;
        if (device.gate != agedGateNode(device.name))
            throw FlowError(path + ": device " + device.name + " sits on the inner gate node of another device");
        double shift = device.pfet ? source->second.second : -source->second.second;
        if (shift < 0)
            throw FlowError(path + ": " + agedSourceName(device.name) + " makes " + device.name +
                            " conduct more, the sign of a negative shift");
        device.gate = source->second.first;
        shifts[device.name] = shift;
        sources.erase(source);
    }
    if (!sources.empty())
        throw FlowError(path + ": source on node " + sources.begin()->first + " feeds no transistor gate");
    if (!shifts.empty() && shifts.size() != cell.transistors.size())
        throw FlowError(path + ": only " + std::to_string(shifts.size()) + " of " +
                        std::to_string(cell.transistors.size()) + " transistors are aged");
    checkCell(cell, path);
    return cell;
}

CellNetlist readCellNetlist(const std::string& path)
{
    std::map<std::string, double> shifts;
    return readCellNetlist(path, shifts);
}

std::string spiceText(const CellNetlist& cell, const std::map<std::string, double>& shifts)
{
    bool aged = !shifts.empty();

    // Check every shift against the cell
    if (aged) {
        std::set<std::string> nets(cell.ports.begin(), cell.ports.end());
        for (const Transistor& device : cell.transistors)
            nets.insert({device.drain, device.gate, device.source, device.body});
        for (const auto& [name, shift] : shifts) {
            cell.transistor(name);
            if (!(shift >= 0))
                throw FlowError("shift of " + name + " in " + cell.name + " is " + formatNumber(shift) +
                                " V; it must not be negative");
            if (shift > kShiftLimit)
                throw FlowError("shift of " + name + " in " + cell.name + " is " + formatNumber(shift) +
                                " V, above the fit's limit of " + formatNumber(kShiftLimit) + " V");
        }
        for (const Transistor& device : cell.transistors) {
            if (!shifts.count(device.name))
                throw FlowError("no shift for transistor " + device.name + " of " + cell.name);
            if (nets.count(agedGateNode(device.name)))
                throw FlowError("cell " + cell.name + " already has a net " + agedGateNode(device.name));
        }
    }

    std::string text = "* " + cell.name + (aged ? ", aged" : "") + ", written by idle-stress netlist\n";
    text += ".subckt " + cell.name;
    for (const std::string& port : cell.ports)
        text += " " + port;
    text += "\n";
    for (const Transistor& device : cell.transistors) {
        std::string gate = device.gate;
        if (aged) {
            gate = agedGateNode(device.name);
            double shift = shifts.at(device.name);
            // A positive shift must make every device conduct less
            double value = device.pfet ? shift : -shift;
            text += agedSourceName(device.name) + " " + gate + " " + device.gate + " " + formatNumber(value, 9) + "\n";
        }
        text += instanceName(device.name) + " " + device.drain + " " + gate + " " + device.source + " " + device.body +
                " " + device.model;
        for (const auto& [key, value] : device.parameters)
            text += " " + key + "=" + value;
        text += "\n";
    }
    text += ".ends\n";
    return text;
}

std::vector<DeviceType> collectDeviceTypes(const std::vector<CellNetlist>& cells)
{
    std::map<std::string, DeviceType> types;
    for (const CellNetlist& cell : cells) {
        for (const Transistor& device : cell.transistors) {
            DeviceType& type = types[device.deviceType];
            if (type.key.empty()) {
                type.key = device.deviceType;
                type.model = device.model;
                type.pfet = device.pfet;
                for (const auto& parameter : device.parameters)
                    if (parameter.first != "m" && parameter.first != "mult")
                        type.parameters.push_back(parameter);
            }
            type.users[cell.name].push_back(device.name);
        }
    }
    std::vector<DeviceType> list;
    for (auto& entry : types)
        list.push_back(entry.second);
    return list;
}

std::vector<DeviceType> typesOfLibraries(const std::vector<DeviceType>& types, const std::vector<std::string>& libraries,
                                         const std::string& listPath)
{
    if (libraries.empty())
        return types;
    std::vector<DeviceType> kept;
    std::set<std::string> found;
    for (const DeviceType& type : types) {
        bool wanted = false;
        for (const auto& [cell, transistors] : type.users)
            for (const std::string& library : libraries)
                if (startsWith(cell, fullCellName(library, ""))) {
                    wanted = true;
                    found.insert(library);
                }
        if (wanted)
            kept.push_back(type);
    }
    for (const std::string& library : libraries)
        if (!found.count(library))
            throw FlowError(listPath + " lists no device type of a cell of library " + library);
    return kept;
}

void writeDeviceList(const std::string& path, const std::vector<DeviceType>& types)
{
    std::string text = "# Device types of the cell netlists, written by idle-stress netlist\n";
    for (const DeviceType& type : types) {
        text += "\n[[device]]\nkey = \"" + type.key + "\"\nmodel = \"" + type.model + "\"\npolarity = \"" +
                (type.pfet ? "pfet" : "nfet") + "\"\nparameters = \"";
        for (size_t i = 0; i < type.parameters.size(); ++i)
            text += (i ? " " : "") + type.parameters[i].first + "=" + type.parameters[i].second;
        text += "\"\n";
        for (const auto& [cell, transistors] : type.users) {
            text += "[[device.user]]\ncell = \"" + cell + "\"\ntransistors = [";
            for (size_t i = 0; i < transistors.size(); ++i)
                text += std::string(i ? ", " : "") + "\"" + transistors[i] + "\"";
            text += "]\n";
        }
    }
    writeFile(path, text);
}

std::vector<DeviceType> readDeviceList(const std::string& path)
{
    toml::table table = parseConfig(path);
    checkKeys(table, {"device"}, path);
    const toml::array* devices = table["device"].as_array();
    if (!devices || devices->empty())
        throw FlowError(path + ": no [[device]] entry");

    std::vector<DeviceType> types;
    for (const auto& entry : *devices) {
        const toml::table* device = entry.as_table();
        if (!device)
            throw FlowError(path + ": a [[device]] entry is not a table");
        checkKeys(*device, {"key", "model", "polarity", "parameters", "user"}, path + " [[device]]");
        DeviceType type;
        auto text = [&](const char* key) {
            auto value = (*device)[key].value<std::string>();
            if (!value)
                throw FlowError(path + ": a device has no text key '" + key + "'");
            return *value;
        };
        type.key = text("key");
        type.model = text("model");
        std::string polarity = text("polarity");
        if (polarity != "nfet" && polarity != "pfet")
            throw FlowError(path + ": device " + type.key + " has polarity '" + polarity + "'");
        type.pfet = polarity == "pfet";
        for (const std::string& word : splitWords(text("parameters"))) {
            size_t equals = word.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == word.size())
                throw FlowError(path + ": device " + type.key + " has a garbled parameter '" + word + "'");
            type.parameters.emplace_back(word.substr(0, equals), word.substr(equals + 1));
        }
        const toml::array* users = (*device)["user"].as_array();
        if (!users || users->empty())
            throw FlowError(path + ": device " + type.key + " has no user");
        for (const auto& item : *users) {
            const toml::table* user = item.as_table();
            auto cell = user ? (*user)["cell"].value<std::string>() : std::nullopt;
            const toml::array* transistors = user ? (*user)["transistors"].as_array() : nullptr;
            if (!cell || !transistors || transistors->empty())
                throw FlowError(path + ": a user of device " + type.key + " lacks its cell or transistors");
            checkKeys(*user, {"cell", "transistors"}, path + " [[device.user]] " + *cell);
            for (const auto& name : *transistors) {
                auto value = name.value<std::string>();
                if (!value)
                    throw FlowError(path + ": a transistor of " + *cell + " under " + type.key + " is not text");
                type.users[*cell].push_back(*value);
            }
        }
        types.push_back(type);
    }
    return types;
}

NetlistRun writeFreshNetlists(const Project& project, const std::string& folder, const std::string& deviceList,
                              const std::string& twinReport)
{
    std::vector<std::string> cells = project.cells;
    cells.insert(cells.end(), project.laterCells.begin(), project.laterCells.end());

    // Match every library entry to its kit netlist
    for (const LibraryInfo& library : project.libraries)
        if (!kitHasLibrary(library))
            throw FlowError(library.netlist + ": the kit netlist of library " + library.name + " holds no cell named " +
                            fullCellName(library.name, "*"));

    // Read every cell that a library holds
    NetlistRun run;
    std::vector<CellNetlist> read;
    std::map<std::string, std::map<std::string, bool>> present;  // {cell: {library: present}}
    for (const LibraryInfo& library : project.libraries) {
        for (const std::string& cell : cells) {
            std::string full = fullCellName(library.name, cell);
            present[cell][library.name] = kitHasCell(library, full);
            if (!present[cell][library.name]) {
                run.missing.push_back(full);
                std::printf("netlist: %s is not in %s\n", full.c_str(), library.netlist.c_str());
                continue;
            }
            read.push_back(readKitCell(library, full));
            run.netlists.push_back(folder + "/" + project.corner + "/" + full + ".sp");
        }
    }

    // Refuse a cell that no library holds
    for (const std::string& cell : cells) {
        std::string searched;
        for (const LibraryInfo& library : project.libraries) {
            if (present[cell][library.name]) {
                searched.clear();
                break;
            }
            searched += (searched.empty() ? "" : ", ") + std::string("no cell ") + fullCellName(library.name, cell) +
                        " in " + library.netlist;
        }
        if (!searched.empty())
            throw FlowError("cell " + cell + " of the project is in no kit netlist: " + searched);
    }
    if (read.empty())
        throw FlowError("no cell of the project is in any kit netlist");

    std::vector<DeviceType> types = collectDeviceTypes(read);

    // Tabulate the twins
    std::string report =
        "# Twin cells\n\n"
        "`idle-stress netlist` looks up every cell of `config/cells.toml` in the kit netlist of each library. "
        "A cell that a library lacks gets no netlist in that library and is marked missing here.\n\n"
        "| Cell | Built |";
    std::string rule = "|---|---|";
    for (const LibraryInfo& library : project.libraries) {
        report += " " + library.name + " |";
        rule += "---|";
    }
    report += " Twin |\n" + rule + "---|\n";
    for (const std::string& cell : cells) {
        bool now = std::find(project.cells.begin(), project.cells.end(), cell) != project.cells.end();
        report += "| " + cell + " | " + (now ? "now" : "later") + " |";
        std::string lacking;
        for (const LibraryInfo& library : project.libraries) {
            bool found = present[cell][library.name];
            report += std::string(" ") + (found ? "present" : "missing") + " |";
            if (!found)
                lacking += (lacking.empty() ? "missing in " : ", ") + library.name;
        }
        report += " " + (lacking.empty() ? std::string("yes") : lacking) + " |\n";
    }
    report += run.missing.empty() ? "\nEvery cell has its twin.\n"
                                  : "\n" + std::to_string(run.missing.size()) + " cell netlists are missing.\n";

    // Write the netlists, the device list and the twin table, once every path can take its file
    for (const std::string& path : run.netlists)
        checkWriteTarget(path);
    checkWriteTarget(deviceList);
    checkWriteTarget(twinReport);
    for (size_t n = 0; n < read.size(); ++n) {
        writeFile(run.netlists[n], spiceText(read[n]));
        std::printf("netlist: %s (%zu transistors)\n", run.netlists[n].c_str(), read[n].transistors.size());
        std::fflush(stdout);
    }
    writeDeviceList(deviceList, types);
    std::printf("netlist: %s (%zu device types)\n", deviceList.c_str(), types.size());
    writeFile(twinReport, report);
    std::printf("netlist: %s\n", twinReport.c_str());
    return run;
}

std::vector<std::string> writeAgedNetlists(const Project& project, const std::string& shiftTable, const std::string& corner,
                                           const std::string& golden, const std::string& folder)
{
    if (corner.empty() || corner == project.corner)
        throw FlowError("aged corner '" + corner + "' must be named and differ from the fresh corner " + project.corner);
    std::vector<ShiftRow> rows = readShifts(shiftTable);

    // List the cells of the golden, in table order
    std::vector<std::string> cells;
    for (const ShiftRow& row : rows)
        if (row.golden == golden && std::find(cells.begin(), cells.end(), row.cell) == cells.end())
            cells.push_back(row.cell);
    if (cells.empty())
        throw FlowError(shiftTable + ": no rows with golden '" + golden + "'");

    // Build every netlist of the corner before writing any, so that a bad row leaves the corner as it was
    std::vector<std::pair<std::string, std::string>> netlists;  // (path, text)
    for (const std::string& full : cells) {
        const LibraryInfo* library = nullptr;
        for (const LibraryInfo& candidate : project.libraries)
            if (startsWith(full, candidate.name + "__"))
                library = &candidate;
        if (!library)
            throw FlowError(shiftTable + ": cell " + full + " belongs to no library of the project");
        if (!kitHasCell(*library, full))
            throw FlowError(shiftTable + ": cell " + full + " is not in the kit netlist " + library->netlist);
        CellNetlist cell = readKitCell(*library, full);

        // Match polarities
        for (const ShiftRow& row : rows) {
            if (row.cell != full || row.golden != golden)
                continue;
            if (std::none_of(cell.transistors.begin(), cell.transistors.end(),
                             [&](const Transistor& device) { return device.name == row.transistor; }))
                throw FlowError(shiftTable + ": " + full + " has no transistor " + row.transistor);
            const Transistor& device = cell.transistor(row.transistor);
            if (row.polarity != (device.pfet ? "pfet" : "nfet"))
                throw FlowError(shiftTable + ": " + full + " " + row.transistor + " is listed as " + row.polarity +
                                " but the netlist has a " + (device.pfet ? "pfet" : "nfet"));
        }

        try {
            netlists.emplace_back(folder + "/" + corner + "/" + full + ".sp", spiceText(cell, shiftsOf(rows, full, golden)));
        } catch (const FlowError& error) {
            throw FlowError(shiftTable + ": " + error.what());
        }
    }

    // Write the corner, once every path can take its file
    for (const auto& entry : netlists)
        checkWriteTarget(entry.first);
    std::vector<std::string> paths;
    for (const auto& [path, text] : netlists) {
        writeFile(path, text);
        paths.push_back(path);
        std::printf("netlist: %s (aged, %s golden)\n", path.c_str(), golden.c_str());
        std::fflush(stdout);
    }
    return paths;
}

}  // namespace idle
