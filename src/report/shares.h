#pragma once

#include <array>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/cells.h"
#include "netlist/netlist.h"
#include "report/derate.h"
#include "report/findings.h"
#include "studies/centre.h"

namespace snaq::report {

// A device whose share a row gives: one that the pin's edge turns on, or a series
// device of the conducting path that a side input holds on (held)
struct ShareDevice {
  std::string name;
  bool held = false;
};

// Devices that pull each stage of the arc's switching paths once the input edge has
// settled, over the arc's states, in netlist order. A device that switches in any
// state is not held. On a flip-flop's path a held device is one of a step's chains
// that was on before the edge, a pass device that the clock holds open among them, and
// its share is taken as any other device's.
std::vector<ShareDevice> share_devices(const netlist::Subckt& subckt, const characterise::Cell& cell, const Arc& arc);

// Centre delays of one side state by output edge, seconds: fresh, fully aged and with
// each device aged alone
struct StateRuns {
  std::array<double, 2> fresh{}, aged{};
  std::map<std::string, std::map<std::string, double>> alone;  // by device, then "rise" or "fall"
};

// By side state key
using CentreRuns = std::map<std::string, StateRuns>;

// Share of each path device in the arc's direct-run degradation. A default arc takes
// the largest delay over its states in every run, as its table does. A device with a
// zero shift has no run and a share of exactly zero.
Shares arc_shares(const std::string& cell, const Arc& arc, const std::vector<ShareDevice>& devices,
                  const std::map<std::string, Shift>& shifts, const CentreRuns& runs);

// Every run that the shares of the cell's library arcs need, each set of shifts once
// per side state: fresh and fully aged with both edges, and every path device of each
// arc that uses the state aged alone, for the output edges of those arcs only. A clock
// state runs both its output edges for each device, as a clock edge cannot be run by
// the output edge it gives.
CentreRuns centre_runs(studies::CentreBench& bench, const characterise::Cell& cell,
                       const std::set<std::string>& left_out, const std::map<std::string, Shift>& shifts);

std::string runs_json(const CentreRuns& runs);
CentreRuns parse_runs(const std::string& text, const std::string& source);

}  // namespace snaq::report
