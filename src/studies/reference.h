#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "bti/model.h"
#include "bti/stress.h"
#include "characterise/cells.h"
#include "characterise/grid.h"
#include "netlist/netlist.h"
#include "report/closed_form.h"
#include "studies/settings.h"

namespace snaq::studies {

// Threshold shifts of one ageing, volts by device: NBTI alone shifts the PMOS only,
// PBTI alone the NMOS only, and devices aged alone keep the shift that both
// mechanisms give them. Every other device is fresh and left out.
std::map<std::string, double> ageing_shifts(const std::vector<bti::TransistorStress>& stresses,
                                            const bti::Model& model, double seconds, double celsius,
                                            const Ageing& ageing, const std::string& cell);

// Delays by output edge, seconds
using Delays = std::array<double, 2>;

// Centre runs of one cell: fresh and under each ageing, by side state
struct CellRuns {
  std::string cell;
  double slew = 0, load = 0;  // SI
  std::vector<std::string> states;
  std::map<std::string, Delays> fresh;
  std::map<std::string, std::map<std::string, std::map<std::string, double>>> aged;  // by ageing, state, edge
  std::map<std::string, std::map<std::string, double>> shifts;          // by ageing, then device, volts
  std::map<std::string, std::map<std::string, double>> stress_fractions;  // by duty key, then device
};

nlohmann::json to_json(const CellRuns& runs);
CellRuns cell_runs_from_json(const nlohmann::json& json, const std::string& source);

// The largest increase in percent of one output edge over a cell's side states under
// one ageing, with the state it comes from. The first state wins a tie.
struct Worst {
  double percent = 0;
  double picoseconds = 0;
  std::string state;
};

Worst worst_increase(const CellRuns& runs, const std::string& ageing, int edge);

// Output edge that a mechanism slows: NBTI the rise, PBTI the fall
int slowed_edge(Mechanism mechanism);
int slowed_edge(bti::Channel channel);

// Output edges an ageing is run for: the one it slows, or both where both types shift
std::vector<characterise::Transition> edges_of(const Ageing& ageing, const netlist::Subckt& subckt);

std::string edge_name(int edge);

// One second pair of direct runs against a figure of the study
struct SecondPair {
  std::string figure;
  std::string cell, ageing, state;
  int edge = 0;
  double study = 0;   // the study's increase, seconds
  double second = 0;  // the second pair's, seconds
  bool pass = false;
};

// |study - second| <= max(5 % of |second|, 2 ps)
bool within_study_bound(double study, double second);

// The recursion of the per_cycle reading after a short time at each frequency
struct Frequency {
  double frequency = 0;
  long cycles = 0;
  double shortfall = 0;
};

struct Reference {
  std::string first_line;
  Settings settings;
  std::string corner_text;  // such as "typ (mos_tt, 1.2 V, 25 C)"
  std::map<std::string, CellRuns> runs;
  std::map<std::string, std::string> index_from;  // by cell, for the gates of our own
  double pmos_shift = 0, nmos_shift = 0;          // V, at the study's duty
  double pmos_thickness = 0, nmos_thickness = 0;  // m
  report::CornerFit fit;
  std::vector<Frequency> frequencies;
  std::map<double, std::array<double, 2>> shift_ratios;  // by stress fraction: over the 50 % shift, by reading
  double mission_cycles = 0;  // at the lowest frequency
  std::vector<SecondPair> second_pairs;
};

// The shift at each stress fraction that the duty figures give their devices (the duty
// and one less it), over the shift at the study's duty, by reading: single_pair, per_cycle
std::map<double, std::array<double, 2>> shift_ratios(const Settings& settings, const bti::Oxide& oxide);

std::string reference_markdown(const Reference& reference);

}  // namespace snaq::studies
