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

// Step of every centre run. The shifts under study move a delay by a few picoseconds,
// so fresh and aged runs take the same fixed step and differ only by their shifts.
constexpr double centre_step = 1e-12;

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

  const netlist::Subckt& subckt() const { return subckt_; }
  double slew() const { return slew_; }
  double load() const { return load_; }

 private:
  spice::Session& session_;
  netlist::Subckt subckt_;
  double slew_ = 0, load_ = 0;
  std::unique_ptr<characterise::Testbench> testbench_;
  std::map<std::string, std::array<double, 2>> windows_;  // by side state
};

}  // namespace snaq::studies
