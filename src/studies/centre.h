#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "characterise/grid.h"
#include "characterise/measure.h"
#include "characterise/testbench.h"
#include "netlist/netlist.h"
#include "spice/session.h"

namespace snaq::studies {

// A state's step for all its runs: a twenty-fifth of its fresh output edges and
// delays (1 ps at least), and of the input ramp before any edge is known, 20 ps at most.
// The shifts move a delay by a few picoseconds, so fresh and aged runs of a state take
// one step and differ by their shifts alone.
double state_step(const characterise::Thresholds& thresholds, double slew, const characterise::Point& fresh,
                  bool positive);

// The same over the output edges that the state has, so that a clear's missing edge,
// whose delay is zero, does not take the step down to 1 ps
double state_step(const characterise::Thresholds& thresholds, double slew, const characterise::Point& fresh,
                  const characterise::SideState& state);

// Commands that set every gate-series source of an adjustable netlist: each named
// device to its shift in volts, every other device to 0 V
std::vector<std::string> shift_commands(const netlist::Subckt& subckt, const std::map<std::string, double>& shifts);

// One cell at one point with a source on every gate, loaded once. Each run sets the
// sources, so fresh, fully aged and partly aged runs share one deck.
class CentreBench {
 public:
  CentreBench(spice::Session& session, const characterise::Cell& cell, const characterise::Corner& corner,
              const characterise::Thresholds& thresholds, const netlist::Subckt& subckt,
              const std::filesystem::path& folder, const std::filesystem::path& decks, double slew, double load);

  // Delay and slew of both output edges of one side state under the shifts, volts by
  // device. A device that is not named runs fresh.
  characterise::Point run(const characterise::SideState& state, const std::map<std::string, double>& shifts);

  // The delay of one output edge alone, for a study that needs only the edge a shift slows
  double delay(const characterise::SideState& state, const std::map<std::string, double>& shifts,
               characterise::Transition edge);

  // The step that every run of the state takes
  double step(const characterise::SideState& state);

  const netlist::Subckt& subckt() const { return subckt_; }
  double slew() const { return slew_; }
  double load() const { return load_; }

 private:
  struct StateSetting {
    double step = 0;
    std::array<double, 2> windows{};
  };
  const StateSetting& setting(const characterise::SideState& state);

  spice::Session& session_;
  netlist::Subckt subckt_;
  characterise::Thresholds thresholds_;
  double slew_ = 0, load_ = 0;
  std::unique_ptr<characterise::Testbench> testbench_;
  std::map<std::string, StateSetting> settings_;  // by side state
};

}  // namespace snaq::studies
