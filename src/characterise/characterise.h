// Cell characterisation in ngspice
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/arcs.h"
#include "characterise/grid.h"
#include "common/logic.h"
#include "liberty/model.h"

namespace idle {

// Measurement thresholds and the slew derate, as the kit's Liberty header states them (percent of the swing).
struct Thresholds {
    double inputRise = 50, inputFall = 50, outputRise = 50, outputFall = 50;
    double lowerRise = 20, lowerFall = 20, upperRise = 80, upperFall = 80;
    double slewDerate = 1;
};

// The thresholds and the slew derate of a kit Liberty's header.
Thresholds thresholdsOf(const LibraryHeader& header);

// The name of a case's run folder and of its line of inner nodes in the log, as A_rise_Y_B_nC.
std::string caseFolderName(const ArcCase& arcCase);

struct CharacteriseSetup {
    std::string cell;     // full cell name
    std::string corner;
    std::string netlist;  // the file ngspice includes
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::map<std::string, Function> outputs;  // output pin and its function
    std::map<std::string, std::vector<TimingGroupKey>> timing;  // the kit's timing groups of each output
    double vdd = 0;
    double temperature = 0;
    Thresholds thresholds;
    std::vector<double> slews;  // ns, Liberty index_1 (already derated values as written)
    std::vector<double> loads;  // pF
    std::string models, options;           // lines that load the models (modelLines) and the options deck
    std::string runFolder;                 // each run gets a folder below this one
    std::vector<std::string> innerNets;    // nets of the netlist that are no port
    std::vector<std::string> stackNets;    // inner nets that no gate reaches: the inner nodes of series stacks
    double settle = 0;                     // s, from the pin's previous edge to the measured one
    double previousRamp = 0;               // s, 0 to 100% time of the previous edge
};

// Inner net voltages that the previous edge leaves, {net: V}, one map a case.
using InnerState = std::map<std::string, double>;

// Each table is measured after two histories of the related pin. After its recent edge, the pin made the
// opposite edge one workload period earlier, which leaves a stack's inner nodes furthest from their DC value.
// At rest, the run starts from the DC operating point, as after a pin held since power-up. Every rest in
// between lies between the two, because the inner nodes charge toward the DC point the longer the pin rests.
struct CaseResult {
    ArcCase arcCase;
    std::vector<std::vector<double>> delay;       // ns, [slew][load], after the recent edge
    std::vector<std::vector<double>> transition;  // ns, already divided by the derate
    std::vector<std::vector<double>> restedDelay;       // ns, at rest
    std::vector<std::vector<double>> restedTransition;  // ns
};

struct GroupResult {
    std::string relatedPin, outputPin, sense, when;
    std::vector<CaseResult> cases;
};

struct PinCharge {
    double rise = 0, fall = 0;  // pF, charge over swing averaged over side states
};

struct CellResult {
    std::string cell, corner;
    double vdd = 0;
    std::vector<double> slews, loads;
    std::vector<GroupResult> groups;
    std::map<std::string, PinCharge> capacitance;
    std::vector<std::pair<std::string, double>> leakage;  // when and nW
    std::string runFolder;                                 // the cell's runs, a folder below it for each deck
    std::vector<std::string> stackNets;                    // as in the setup; none for a cell without a stack
};

// Physical ranges of a measured result, each far outside what the committed libraries hold: delays of
// -0.09 to 1.9 ns, slews of 0.003 to 1.7 ns, pin capacitances of 0.002 to 0.018 pF and leakage below 0.03 nW.
// A number that lost its exponent in an ngspice log lands some nine decades outside.
constexpr double leastDelay = -1.0;          // ns; a slow input ramp lets the output lead its midpoint, but by far less
constexpr double greatestDelay = 100.0;      // ns; fifty times the slowest entry, at the heaviest kit load
constexpr double greatestSlew = 100.0;       // ns, and above 0; an edge takes time, and no kit slew index passes 1.5 ns
constexpr double greatestCapacitance = 1.0;  // pF, and above 0; every input reaches a gate, the largest 0.018 pF
constexpr double greatestLeakage = 1000.0;   // nW a state (1 uW), from 0; no cell here leaks more than 0.03 nW

// Runs every deck of one cell and gathers the figures; any failed run or measurement throws FlowError.
CellResult characteriseCell(const CharacteriseSetup& setup, int workers);

// Delay and transition at one point, in ns; the transition is already divided by the derate.
struct PointResult {
    double delay = 0, transition = 0;
};

// Deck pieces shared with the rest bench
// The measured ramp starts this long after t = 0 (s).
constexpr double edgeStart = 10e-12;

// Simulation span after the measured ramp, long enough for the heaviest load to settle (s, load in F).
double settleTime(double load);

// The title, models, netlist, supplies and ports of every transient deck.
std::map<std::string, std::string> commonValues(const CharacteriseSetup& setup, const std::string& purpose);

// Input sources for a state, every one a PWL so that later points can alter them.
std::string inputSources(const CharacteriseSetup& setup, const std::map<std::string, bool>& state);

// A PWL vector of one edge from startLevel to endLevel, ramping from `start` for `ramp` seconds.
std::string edgePwl(double startLevel, double endLevel, double start, double ramp);

// Voltages of the input's and output's delay thresholds and of the output's lower and upper slew thresholds,
// for one case's edges.
struct EdgeLevels {
    double input = 0, output = 0, lower = 0, upper = 0;  // V
};
EdgeLevels edgeLevels(const CharacteriseSetup& setup, const ArcCase& arcCase);

// Deck text, exposed for tests.
std::string delayDeck(const CharacteriseSetup& setup, const ArcCase& arcCase, const std::vector<GridPoint>& points,
                      const InnerState& inner = {});

// The state of every case just before its measured edge: the pin starts where the edge will leave it,
// moves the other way with the previous ramp, and rests for the settle time. One ngspice run a cell.
std::string preconditionDeck(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases);
// Pin charge over one edge of every case, at one slew and load; leakage in every input state.
std::string capacitanceDeck(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases, double slew, double load);
std::string leakageDeck(const CharacteriseSetup& setup);

std::vector<InnerState> readPreconditionLog(const std::string& log, const CharacteriseSetup& setup, size_t count,
                                            const std::string& folder);

// Reads the "point K DELAY LOWER UPPER" lines of a delay run; a missing or garbled point throws.
std::vector<PointResult> readDelayLog(const std::string& log, size_t count, double slewDerate, const std::string& folder);

// Pin charge over swing ({pin: pF}, each edge averaged over its side states) and DC power in every input
// state (when and nW), from the "charge K Q" and "state K W" lines; a missing or garbled line throws.
std::map<std::string, PinCharge> readChargeLog(const std::string& log, const CharacteriseSetup& setup,
                                              const std::vector<ArcCase>& cases, const std::string& folder);
std::vector<std::pair<std::string, double>> readLeakageLog(const std::string& log, const CharacteriseSetup& setup,
                                                           const std::string& folder);

// Delay and transition of one case at every point, after the recent edge and at rest.
struct CaseMeasures {
    std::vector<PointResult> recent, rested;
};

// Delay runs of many cases at the same points, one ngspice run a case and history. A cell without inner nets
// is run once, because its two decks would be the same.
std::vector<CaseMeasures> measureCases(const CharacteriseSetup& setup, const std::vector<ArcCase>& cases,
                                       const std::vector<GridPoint>& points, int workers);

// Every side state of every arc of the setup's outputs.
std::vector<ArcGroup> arcGroups(const CharacteriseSetup& setup);

// Full input ramp (0 to 100%) for a Liberty slew index value, both in ns.
double rampTime(double slew, const Thresholds& thresholds, bool rising);

// Holds a result to its axes and the physical ranges above, and every delay and slew of both histories to
// a load that does not lower it at a fixed slew. A failure throws FlowError naming the cell and the run folder of the value.
void checkCellResult(const CellResult& result);

// JSON under build/arcs/CORNER/CELL.json; both check the result, so no step writes or reads one that fails.
void writeCellResult(const std::string& path, const CellResult& result);
CellResult readCellResult(const std::string& path);

}  // namespace idle
