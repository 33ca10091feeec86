#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "bti/profile.h"
#include "netlist/netlist.h"

namespace snaq::bti {

// One input vector with its probability under the profile and the level of every
// net the cell's gates sit on.
struct VectorLevels {
  std::map<std::string, bool> inputs;
  double probability = 0;
  std::map<std::string, double> nets;
};

struct TransistorStress {
  std::string name;
  Channel channel = Channel::nmos;
  int stack_position = 0;
  double gamma = 0;
};

double vector_probability(const std::map<std::string, bool>& inputs, const Profile& profile);

// One input vector's operating point with its probability under the profile
VectorLevels vector_levels(const std::map<std::string, bool>& inputs, const std::map<std::string, double>& nets,
                           const Profile& profile);

// Stress follows the gate: a PMOS is stressed while its gate is below VDD/2, an NMOS
// while its gate is above it.
std::vector<TransistorStress> stress_fractions(const netlist::Subckt& subckt,
                                               const std::vector<VectorLevels>& vectors, double vdd);

// Place in the series chain from the device's own rail, 1 at the rail.
std::map<std::string, int> stack_positions(const netlist::Subckt& subckt);

}  // namespace snaq::bti
