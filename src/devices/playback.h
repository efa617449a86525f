// Device table playback
#pragma once

#include <array>
#include <cstdint>
#include <optional>
#include <string>
#include <vector>

#include "devices/table.h"
#include "spice/deck.h"

namespace idle {

struct BiasPoint {
    double vg = 0, vd = 0, vs = 0;  // V
    bool nearDiagonal = false;      // on, with |Vd - Vs| below 50 mV
};

// The most bias points a type that one playback draws, a hundred times the default
constexpr size_t kMaxPlaybackPoints = 100000;

// Draws `count` points with std::mt19937_64 from `seed`, every terminal between the rails (0 and VDD), where
// a cell's inputs and nodes lie. The grid's 0.4 V margin beyond the rails only keeps a transient overshoot on
// the table: there BSIM4's capacitances jump where a junction turns forward, which no smooth table follows.
// Nine in ten points are uniform. The last tenth lie on an on device with |Vd - Vs| < 50 mV, the gate at
// least VDD/2 beyond the source side. Every coordinate is a whole number
// of 0.1 uV, so the deck states it exactly, and lies more than 1 uV from every grid line.
std::vector<BiasPoint> drawBiasPoints(const DeviceTable& table, size_t count, uint64_t seed);

// The models a playback deck starts with: a header that holds its own .temp, or else the project's
// model lines (modelLines) at the table's temperature.
struct PlaybackModels {
    std::string header;
    std::string lines;
    std::string options = optionsDeck;
};

// decks/device_playback.spice for one table and its points. Every point echoes
// "current K Ig Id Is Ib" and "capacitance K Cgg Cgd Cgs Cdg Cdd Cds Csg Csd Css".
std::string playbackDeck(const DeviceTable& table, const std::vector<BiasPoint>& points, const PlaybackModels& models);

// What ngspice gives at one point: currents into g, d, s, b (A) and C(i, j) = dQi / dVj over g, d, s (F).
struct ReferenceSample {
    std::array<double, 4> current{};
    std::array<std::array<double, 3>, 3> capacitance{};
};

// Reads the echoed lines of a playback run. A missing, repeated or garbled line, or an index past the
// count, throws FlowError naming FOLDER/run.log.
std::vector<ReferenceSample> readPlaybackLog(const std::string& log, size_t count, const std::string& folder);

// Error classes. A current is judged in the class that the magnitude of the ngspice value picks. Every
// capacitance falls in one class, its error in fF scaled by 0.005 fF / max(0.3% of |C|, 0.005 fF). Below
// 1.667 fF that is the plain error, and above it an error of 0.3% reads as 0.005 fF.
enum PlaybackClass {
    kCurrentAbove1uA,  // relative, %
    kCurrent1pATo1uA,  // relative, %
    kCurrentBelow1pA,  // absolute, fA
    kCapacitance,      // scaled, fF
    kPlaybackClasses
};

struct ClassLimit {
    const char* name;  // as the sign-off reads it after the type
    const char* unit;
    double bound;      // in unit
    const char* label;  // as the report names it
};

const ClassLimit& classLimit(PlaybackClass kind);

// Class and error (in the class's unit) of one value against ngspice
struct Judgement {
    PlaybackClass kind;
    double error;
};

Judgement judgeCurrent(double model, double reference);
Judgement judgeCapacitance(double model, double reference);

// One compared value
struct Deviation {
    double error = 0;       // in the class's unit
    size_t point = 0;
    std::string terminals;  // d for Id, gd for C(g, d)
    double model = 0, reference = 0;  // A or F
};

// The deviation with the largest error, the first of equal ones; a NaN error counts as the largest.
// An empty list gives none.
std::optional<Deviation> worstDeviation(const std::vector<Deviation>& deviations);

// Worst error of every class for one device type
struct PlaybackResult {
    std::string device;
    std::string tableCommand;  // the command that built the table, when known
    std::vector<BiasPoint> points;
    std::array<std::optional<Deviation>, kPlaybackClasses> worst;

    size_t nearDiagonal() const;
};

// Compares the model's four currents and nine capacitances with ngspice at every point, each value on its
// own. The three lists must be of one length. A value or error that is not finite throws FlowError naming
// the device, the point and its bias, as signoffLines() and playbackReport() do on a result that holds one.
PlaybackResult comparePlayback(const std::string& device, const std::vector<BiasPoint>& points,
                               const std::vector<DeviceSample>& model, const std::vector<ReferenceSample>& reference);

// The type key as the sign-off names it: every '.' becomes 'p'.
std::string signoffName(const std::string& device);

// The "name = value" lines of one type: points, near-diagonal points and the worst of every class that has
// a value.
std::string signoffLines(const PlaybackResult& result);

// Throws FlowError naming every type and class without a value.
void checkEveryClass(const std::vector<PlaybackResult>& results);

// Markdown with one table per type: the worst error of every class, its bound, bias and both values.
std::string playbackReport(const std::vector<PlaybackResult>& results, const std::string& condition,
                           const std::string& command);

}  // namespace idle
