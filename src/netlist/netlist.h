// Cell netlists
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "common/project.h"

namespace idle {

struct Transistor {
    std::string name;    // instance name as in the kit netlist (X0, MMN0)
    std::string drain, gate, source, body;
    std::string model;   // full model name, sky130_fd_pr__nfet_01v8
    bool pfet = false;
    double width = 0;    // um, one finger
    double length = 0;   // um
    double multiplier = 1;  // m times mult
    std::vector<std::pair<std::string, std::string>> parameters;  // instance parameters for ngspice, in order
    std::string deviceType;  // model name and every parameter but m and mult, as listed in the device list

    double gateArea() const { return width * length; }
};

struct CellNetlist {
    std::string name;  // full cell name
    std::vector<std::string> ports;
    std::vector<Transistor> transistors;

    // Signal ports: inputs reach only gates, outputs reach a drain or a source. Supplies are VPWR VGND VPB VNB.
    std::vector<std::string> inputPins() const;
    std::vector<std::string> outputPins() const;

    // Nets that are no port and that no gate reaches, in the order they are first met: the inner nodes of
    // series stacks, which hold charge while the transistors about them are off.
    std::vector<std::string> stackNets() const;

    const Transistor& transistor(const std::string& name) const;  // throws FlowError naming a missing one
};

// Reads one cell from the kit netlist of a library (hd SPICE or hdll CDL, converted as the architecture says).
CellNetlist readKitCell(const LibraryInfo& library, const std::string& fullName);

// Whether the kit netlist of a library holds the cell.
bool kitHasCell(const LibraryInfo& library, const std::string& fullName);

// Whether the kit netlist of a library holds any cell named after the library (LIB__*).
bool kitHasLibrary(const LibraryInfo& library);

// Reads a netlist that the netlist step wrote (build/netlists/CORNER/CELL.sp).
CellNetlist readCellNetlist(const std::string& path);

// Reads an aged netlist: the transistors with their gates on the cell's own nets, and {transistor: V} from
// the Vage sources. A fresh netlist gives no shifts.
CellNetlist readCellNetlist(const std::string& path, std::map<std::string, double>& shifts);

// The ngspice form of the cell: .subckt with the kit's name and port order. With shifts ({transistor: V}),
// each shifted transistor's gate is fed through Vage_NAME as the architecture's "Ageing the netlist" says.
// An aged cell needs a shift for every transistor, each from 0 to kShiftLimit (ageing/shifts.h).
std::string spiceText(const CellNetlist& cell, const std::map<std::string, double>& shifts = {});

// The inner gate node of an aged transistor, and its source.
std::string agedGateNode(const std::string& transistor);
std::string agedSourceName(const std::string& transistor);

// Supplies of every cell.
bool isSupply(const std::string& net);

// One device type, with the transistors that use it.
struct DeviceType {
    std::string key;    // nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28
    std::string model;  // sky130_fd_pr__nfet_01v8
    bool pfet = false;
    std::vector<std::pair<std::string, std::string>> parameters;  // every instance parameter but m and mult
    std::map<std::string, std::vector<std::string>> users;        // {full cell name: [transistor]}
};

// Every device type of the cells, in key order.
std::vector<DeviceType> collectDeviceTypes(const std::vector<CellNetlist>& cells);

// The types that cells of the given libraries use, in list order; no library takes every type. A library
// whose cells use no type of the list throws FlowError naming the list.
std::vector<DeviceType> typesOfLibraries(const std::vector<DeviceType>& types, const std::vector<std::string>& libraries,
                                         const std::string& listPath);

// build/netlists/devices.toml; a missing or garbled file throws FlowError naming it.
void writeDeviceList(const std::string& path, const std::vector<DeviceType>& types);
std::vector<DeviceType> readDeviceList(const std::string& path);

// What the netlist command writes for the fresh corner: one file per cell, the device list and the twin table.
// Every library entry must match cells of its kit netlist and every cell must be in at least one kit netlist;
// all cells are read and checked before the first file is written.
struct NetlistRun {
    std::vector<std::string> netlists;  // paths written
    std::vector<std::string> missing;   // full names of cells that a library lacks
};
NetlistRun writeFreshNetlists(const Project& project, const std::string& folder, const std::string& deviceList,
                              const std::string& twinReport);

// Writes FOLDER/CORNER/CELL.sp for every cell of the shift table with the golden; returns the paths. Every row
// is checked against its kit cell before the first file is written.
std::vector<std::string> writeAgedNetlists(const Project& project, const std::string& shiftTable, const std::string& corner,
                                           const std::string& golden, const std::string& folder);

}  // namespace idle
