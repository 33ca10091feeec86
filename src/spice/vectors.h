#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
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
  std::optional<bool> bit;  // a sequential cell's stored bit
  double leakage = 0;       // supply current times VDD, W
};

// The deck text for one stored bit; a combinational cell's is asked for once, with bit 0
using VectorDeck = std::function<std::string(bool bit)>;

// One DC operating point per input vector of decks/vectors.sp; the output must follow
// the cell's function within 10 % of the supply. A sequential cell has one point per
// vector and bit of characterise::stored_vectors, each from the deck of its bit, and
// every output must lie within 10 % of the supply of the rail that the bit gives.
std::vector<OperatingPoint> run_vectors(Session& session, const characterise::Cell& cell,
                                        const characterise::Corner& corner, const netlist::Subckt& subckt,
                                        const std::filesystem::path& netlist, const std::filesystem::path& decks);

// The same from decks that the caller builds
std::vector<OperatingPoint> run_vectors(Session& session, const characterise::Cell& cell,
                                        const characterise::Corner& corner, const netlist::Subckt& subckt,
                                        const VectorDeck& deck);

// The operating points with each vector's probability under the profile. A stored bit
// cannot be weighed without its cell, so a point with one fails here.
std::vector<bti::VectorLevels> levels_under(const std::vector<OperatingPoint>& points, const bti::Profile& profile);

// The same for any cell, a sequential cell's points weighed with their stored bits
std::vector<bti::VectorLevels> levels_under(const std::vector<OperatingPoint>& points, const characterise::Cell& cell,
                                            const bti::Profile& profile);

}  // namespace snaq::spice
