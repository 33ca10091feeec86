#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "bti/stress.h"
#include "characterise/cells.h"
#include "netlist/netlist.h"
#include "spice/session.h"

namespace snaq::spice {

// One input vector and the level of every net a transistor's gate, drain or source
// sits on, VDD and VSS included
struct OperatingPoint {
  std::map<std::string, bool> inputs;
  std::map<std::string, double> nets;
};

// One DC operating point per input vector of decks/vectors.sp; the output must follow
// the cell's function within 10 % of the supply
std::vector<OperatingPoint> run_vectors(Session& session, const characterise::Cell& cell,
                                        const characterise::Corner& corner, const netlist::Subckt& subckt,
                                        const std::filesystem::path& netlist, const std::filesystem::path& decks);

// The operating points with each vector's probability under the profile
std::vector<bti::VectorLevels> levels_under(const std::vector<OperatingPoint>& points, const bti::Profile& profile);

}  // namespace snaq::spice
