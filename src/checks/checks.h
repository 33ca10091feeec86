#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "spice/session.h"

namespace snaq::checks {

struct Comparison {
  std::string key;  // check and item, such as energy:sg13g2_inv_8/fall_power
  std::string item;
  double value = 0;      // the written or product figure
  double reference = 0;  // the second simulation
  std::string bound;
  bool pass = false;
};

bool within_percent(double value, double reference, double percent);
bool within_factor(double value, double reference, double factor);

// A written library of one corner state, with what it takes to simulate its cells again
struct Written {
  const liberty::Group& library;
  liberty::Header header;
  const characterise::Corner& corner;
  std::filesystem::path netlists;
  std::filesystem::path decks;
};

// The `when` of a state's own timing group: its condition, or none where the pin has
// one state and so one group
std::string written_when(const characterise::Cell& cell, const characterise::SideState& state);

// What a run must cover after the input ramp: the energy window, or the output's
// far slew threshold for delay and slew alone
enum class Span { energy, timing };

// A first window for each output edge, from the state's own written tables
std::array<double, 2> written_windows(const Written& written, const characterise::Cell& cell,
                                      const characterise::SideState& state, double slew, double load, Span span);

// Index of the state whose larger delay of the two edges is the largest; the first
// wins a tie
size_t slowest_of(const std::vector<std::array<double, 2>>& delays);

// A pin's slowest side state at the centre of its written tables
characterise::SideState slowest_state(const characterise::Cell& cell, const Written& written, const std::string& pin);

// Settled supply current and the current out of each input source, by input state
struct Settled {
  double supply = 0;
  std::map<std::string, double> sources;
};

// Operating points of decks/leakage.sp for every input state of one cell, from one
// load of the deck with each input's DC level altered
class SettledStates {
 public:
  SettledStates(spice::Session& session, const characterise::Cell& cell, const Written& written);

  const Settled& at(const std::map<std::string, bool>& inputs) const;

 private:
  const characterise::Cell& cell_;
  std::map<std::string, Settled> states_;
};

// Step of the time-step check's reference run at an output edge of `edge` seconds
double time_step_reference(double edge);

// The four grid corners of each pin's slowest state against runs at the reference step
std::vector<Comparison> time_step_check(spice::Session& session, const characterise::Cell& cell, const Written& written);

// For each pin's slowest state: written energy at the least load against ngspice's own
// integral of the supply current, and the supply energy at two loads against
// (C2 - C1)*V^2
std::vector<Comparison> energy_check(spice::Session& session, const characterise::Cell& cell, const Written& written,
                                     const SettledStates& settled);

// Written rise and fall capacitance of every input pin, at `slew` and the least load,
// against the charge from its source that ngspice's meas integrates
std::vector<Comparison> capacitance_check(spice::Session& session, const characterise::Cell& cell,
                                          const Written& written, const SettledStates& settled, double slew);

// Written leakage of every input state against an operating point of decks/leakage.sp
std::vector<Comparison> leakage_check(const characterise::Cell& cell, const Written& written,
                                      const SettledStates& settled);

// Signs of the gate-series sources in the aged netlist, and aged delays above fresh
// ones at one point of the cell's first arc
std::vector<Comparison> sense_check(spice::Session& session, const characterise::Cell& cell,
                                    const characterise::Corner& corner, const characterise::Thresholds& thresholds,
                                    const std::filesystem::path& fresh, const std::filesystem::path& aged,
                                    const std::filesystem::path& decks, double slew, double load);

// A failed comparison whose key is listed is a known miss: it is printed as such and
// does not fail. A listed key that now passes is an error, so the list stays true.
struct Verdict {
  std::string text;
  int failed = 0;
  int missed = 0;
  std::vector<std::string> stale;
};

Verdict judge(const std::vector<Comparison>& comparisons, const std::vector<std::string>& listed);

// Keys of the pending list's rows "check:STATE:KEY reason". A playback row is refused,
// because the derate playback is an accuracy check.
std::vector<std::string> listed_misses(const std::string& pending, const std::string& state);

}  // namespace snaq::checks
