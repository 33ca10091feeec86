#pragma once

#include <array>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "characterise/grid.h"
#include "characterise/measure.h"
#include "netlist/netlist.h"
#include "spice/session.h"

namespace snaq::characterise {

struct Capacitance {
  double rise = 0, fall = 0;
  double rise_low = 0, rise_high = 0, fall_low = 0, fall_high = 0;
};

struct Leakage {
  std::map<std::string, bool> inputs;
  double power = 0;  // W
  bool bit = false;  // stored bit of a sequential cell
};

// What one cell at one corner state cost: input edges run, their second runs at a
// finer step, windows lengthened, transients that ngspice aborted and that ran again,
// deck loads, seconds inside ngspice's tran, and the worker's CPU and wall seconds for
// the job. Extensions are counted in all and by kind: a settled run lengthened for its
// energy window, a run not settled lengthened from its measured edge, and a run not
// settled whose window doubled.
struct Cost {
  int edges = 0;
  int reruns = 0;
  int extensions = 0;
  int energy_extensions = 0;
  int edge_extensions = 0;
  int doubled_extensions = 0;
  int retries = 0;
  int deck_loads = 0;
  double analysis_seconds = 0;
  double cpu_seconds = 0;
  double wall_seconds = 0;
};

struct CellResult {
  std::string cell;
  std::string corner_state;
  std::vector<SideState> states;
  Grid grid;
  std::vector<Miss> misses;
  std::map<std::string, Capacitance> capacitance;
  std::vector<Leakage> leakage;
  // A sequential cell's clock energy with no output switching, rise and fall, at each
  // slew of the kit's index
  std::vector<double> quiet_slew;
  std::vector<std::array<double, 2>> quiet_energy;
  Cost cost;

  std::set<std::string> excluded_pins() const;
};

// Measurement constants, shared with our checks so that a check's run covers the same
// span at the same step limits as the characterisation's
constexpr double ramp_start = 20e-12;          // where every input edge starts
constexpr double step_cap = 20e-12;            // largest time step of any run
constexpr int input_steps = 20;                // least steps per swing at the input's steepest
constexpr int least_edge_samples = 20;         // least time points inside an output edge
constexpr double expected_window_margin = 1.1; // on an expected or measured energy window
constexpr int most_extensions = 3;             // windows lengthened before a point fails
constexpr double settle_fraction = 0.01;       // of VDD, for a settled output
constexpr double quiet_window = 1e-9;          // after an input edge that no output edge anchors
constexpr double bit_margin = 0.1;             // of VDD, for an output that holds its stored bit

// One try of a transient: where the input edge starts, and the tran command's
// maximum step
struct Try {
  double start = 0;
  double maximum_step = 0;
};

// The tries of a transient that ngspice aborts, in order: as asked, with the input
// edge started later by 20 ps plus half the maximum step (the stop time later by as
// much), and with the maximum step times 0.999. Each retry moves the time grid and
// nothing else. The half step keeps the second try's edge off the first try's grid
// where the maximum step divides 20 ps.
std::vector<Try> transient_tries(double start, double maximum_step);

// Runs each try in turn until one is not aborted, and returns it. Every try after the
// first adds one to `retries`. Where every try is aborted, the error names `where` and
// each try with its message.
Try first_complete(const std::vector<Try>& tries, const std::function<void(const Try&)>& run, int& retries,
                   const std::string& where);

// Largest time step for one input edge: 20 ps at most, and a twenty-fifth of the
// output edge expected from a point already run, or `input_step` (the time in which the
// input moves a twentieth of its swing at its steepest) where no edge is known yet. The
// input's PWL corners are breakpoints of the source, and its crossing is exact between
// them, so only the output edge needs the fine step.
//
// Where a delay is expected, the step is also at most a twenty-fifth of it. A slow
// input into a light load gives a long output edge and a short delay, and on a221oi_1 at
// fast the delay crossing sits on a bend that a twenty-fifth of the edge missed by 0.98 %.
double first_step(double input_step, double expected_edge, std::optional<double> expected_delay);

// Time in which the input edge moves a twentieth of its swing at its steepest
double input_step(const Thresholds& thresholds, double slew, bool rising);

// The delay's share of the step: its size over `samples`, but never below 1 ps, so that
// a delay near zero cannot ask for millions of steps
double delay_step(double delay, int samples);

// Output edge time (slew thresholds apart) expected at a point from the points already
// run, or zero where none is known. In order: a line through this state's points at
// this slew (between the nearest loads on either side, or from the two nearest on one
// side), the same along the slew axis at this load, another state's point here, and
// the nearest point of this state, then of any state, by the distance of the
// logarithms of slew and load.
double expected_edge(const std::vector<std::map<PointKey, Point>>& states, size_t state, double slew, double load,
                     Transition edge, double slew_derate);

// Delay expected at a point by the same order, or empty where no point has run. A
// line may give a delay of any sign.
std::optional<double> expected_delay(const std::vector<std::map<PointKey, Point>>& states, size_t state,
                                     double slew, double load, Transition edge);

// A first window for one output edge from the points already run, in this order: this
// state at this load and the nearest slew, this state at this slew extrapolated along
// the load axis from two loads, any state at this load and the nearest slew, this
// state at this slew scaled from one load. Too long a window costs time, too short a
// window costs up to three runs more.
double first_window(const std::vector<std::map<PointKey, Point>>& states, size_t state, double slew, double load,
                    Transition edge);

// A first window for an output edge whose delay and edge time are expected: from the
// end of the input edge to the end of the energy window, with a margin of 10 %. `lead`
// is the part of the input edge after its threshold crossing, which the window need
// not cover again.
double expected_window(double delay, double edge, double lead);

// The same for a run that only needs the output past its far slew threshold
double timing_window(double delay, double edge, double lead);

// Stop time of a run whose input edge starts at `start` and lasts `input_time`
double stop_time(double start, double input_time, double window);

// Whether an output at `value` has settled on the rail it switched to, within 1 % of VDD
bool settled_at(double value, bool output_rising, double vdd);

// A finer step for a second run, where the output edge holds fewer than 20 steps or the
// step is above a twentieth of the delay (1 ps at least): the least of the step, a
// twentieth of the edge and that share of the delay
std::optional<double> finer_step(const Edge& measured, double step, double slew_derate);

// Charge drawn over [from, to], less the settled current `before` up to `split` and
// `after` from there
double net_charge(const std::vector<double>& time, const std::vector<double>& current, double from, double split,
                  double to, double before, double after);

// A pin's rise and fall capacitance at `slew` (the kit's middle slew) and the least
// load: the mean over every state of the other inputs, where each state that moves the
// output gives its point and each held state its figure in `held`. The range is that
// mean's over the grid. Each must be positive.
Capacitance pin_capacitance(const CellResult& result, const std::string& pin, double slew,
                            const std::vector<std::array<double, 2>>& held);

// For each side state, the flip-flop arc into its other output from the same pin and
// side state, whose edges come from the same events
std::vector<std::optional<size_t>> companion_states(const std::vector<SideState>& states);

CellResult characterise_cell(spice::Session& session, const Cell& cell, const Corner& corner,
                             const std::string& corner_state, const Thresholds& thresholds,
                             const std::vector<double>& slew_index, const std::vector<double>& load_index,
                             const std::filesystem::path& netlist, const std::filesystem::path& decks);

nlohmann::json to_json(const CellResult& result);
CellResult cell_result_from_json(const nlohmann::json& json, const Cell& cell);

}  // namespace snaq::characterise
