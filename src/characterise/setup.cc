// Characterisation setup of one cell from the project, the kit Liberty and the cell netlist
#include "characterise/setup.h"

#include <algorithm>
#include <set>

#include "common/error.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "workload/vectors.h"

namespace idle {

// Fill the setup of one cell from the kit Liberty, its netlist and a grid
CharacteriseSetup makeSetup(const Project& project, const KitLibrary& kit, const std::string& fullName,
                            const std::string& corner, const std::string& netlistFolder, const IndexGrid& grid,
                            const std::string& runFolder)
{
    CharacteriseSetup setup;
    setup.cell = fullName;
    setup.corner = corner;
    setup.netlist = netlistFolder + "/" + fullName + ".sp";
    CellNetlist netlist = readCellNetlist(setup.netlist);
    if (netlist.name != fullName)
        throw FlowError(setup.netlist + " holds " + netlist.name + ", not " + fullName);
    setup.ports = netlist.ports;
    for (const Transistor& device : netlist.transistors)
        for (const std::string& net : {device.drain, device.source})
            if (std::find(netlist.ports.begin(), netlist.ports.end(), net) == netlist.ports.end() &&
                std::find(setup.innerNets.begin(), setup.innerNets.end(), net) == setup.innerNets.end())
                setup.innerNets.push_back(net);
    setup.stackNets = netlist.stackNets();

    // Let the pin's previous edge come one workload period before the measured one, with the workload's ramp,
    // so that stacked nodes hold the charge a running circuit leaves rather than their DC operating point
    WorkloadConfig workload = loadWorkloads();
    setup.settle = workload.period;
    setup.previousRamp = workload.ramp;

    // Take pins and functions from the kit Liberty and hold them to the netlist
    KitCell facts = kit.cell(fullName);
    setup.inputs = netlist.inputPins();
    std::vector<std::string> kitInputs = facts.inputs();
    if (std::set<std::string>(kitInputs.begin(), kitInputs.end()) != std::set<std::string>(setup.inputs.begin(), setup.inputs.end()))
        throw FlowError(fullName + ": the input pins of " + setup.netlist + " differ from the kit Liberty's");
    for (const std::string& output : facts.outputs()) {
        setup.outputs.emplace(output, Function::parse(facts.pin(output).function));
        for (const KitArc& arc : facts.pin(output).arcs)
            setup.timing[output].push_back({arc.relatedPin, arc.sense, arc.when});
    }

    setup.vdd = project.vdd;
    setup.temperature = project.temperature;
    setup.thresholds = thresholdsOf(kit.header());
    setup.slews = grid.slews;
    setup.loads = grid.loads;
    SpiceModels models = projectModels(project, setup.temperature);
    setup.models = models.lines;
    setup.options = models.options;
    setup.runFolder = runFolder;
    return setup;
}

}  // namespace idle
