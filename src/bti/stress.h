#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "bti/profile.h"
#include "characterise/cells.h"
#include "netlist/netlist.h"

namespace snaq::bti {

// One input vector with its probability under the profile and the level of every
// net a transistor's gate, drain or source sits on, rails included
struct VectorLevels {
  std::map<std::string, bool> inputs;
  double probability = 0;
  std::map<std::string, double> nets;
  std::optional<bool> bit = std::nullopt;  // a sequential cell's stored bit
};

struct TransistorStress {
  std::string name;
  Channel channel = Channel::nmos;
  int stack_position = 0;
  double gamma = 0;
};

// Which vectors stress a device
enum class StressRule {
  gate_only,    // the gate alone, as the reference has it
  stack_aware,  // the gate, and the device's source within rail_margin of its own rail
};

StressRule rule_from_name(const std::string& name);
std::string rule_name(StressRule rule);

// Share of the supply by which a source may sit off its rail and still count as at it.
// A source exactly at the margin counts as at the rail.
constexpr double rail_margin = 0.1;

// Share of the supply around VDD/2 in which a gate counts as neither high nor low. A
// settled static cell has every gate at a rail, so a gate there means a broken vector,
// and the stress step fails on it. A gate exactly at the band's edge is inside it.
constexpr double mid_rail_band = 0.1;

double vector_probability(const std::map<std::string, bool>& inputs, const Profile& profile);

// One input vector's operating point with its probability under the profile
VectorLevels vector_levels(const std::map<std::string, bool>& inputs, const std::map<std::string, double>& nets,
                           const Profile& profile);

// Duty of a flip-flop's clock, whatever the profile says
constexpr double clock_duty = 0.5;

// Probability that a flip-flop's pin is high. A pin of the clear stays at its inactive
// level unless the profile gives that pin a duty of its own, because the default duty
// would hold the cell in clear for that share of the mission.
double sequential_pin_duty(const characterise::Cell& cell, const std::string& pin, const Profile& profile);

// Probability that the stored bit is 1: that of next_state under the pins' duties,
// which for a D flip-flop is the duty of D
double stored_bit_duty(const characterise::Cell& cell, const Profile& profile);

// Probability of a flip-flop's input vector with its stored bit. Where the clear is
// active the bit is 0, and that vector takes the share of both bits.
double stored_vector_probability(const characterise::Cell& cell, const std::map<std::string, bool>& inputs,
                                 bool bit, const Profile& profile);

// A flip-flop's operating point with its probability under the profile
VectorLevels stored_vector_levels(const characterise::Cell& cell, const std::map<std::string, bool>& inputs, bool bit,
                                  const std::map<std::string, double>& nets, const Profile& profile);

// Stress follows the gate: a PMOS is stressed while its gate is below VDD/2, an NMOS
// while its gate is above it. A gate within mid_rail_band of VDD/2 in any vector fails,
// naming the cell, the vector with its stored bit if any, the device and the level. Under stack_aware the source
// must also be at the rail, and the source is the higher channel terminal of a PMOS and
// the lower of an NMOS because the kit netlist does not order drain and source.
std::vector<TransistorStress> stress_fractions(const netlist::Subckt& subckt,
                                               const std::vector<VectorLevels>& vectors, double vdd,
                                               StressRule rule = StressRule::gate_only);

// Place in the series chain from the device's own rail, 1 at the rail. A pass device
// between two stage outputs is one place past the nearer of them.
std::map<std::string, int> stack_positions(const netlist::Subckt& subckt);

}  // namespace snaq::bti
