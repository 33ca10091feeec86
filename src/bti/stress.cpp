#include "bti/stress.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <set>

#include <fmt/format.h>

#include "characterise/arcs.h"
#include "text.h"

namespace snaq::bti {

double vector_probability(const std::map<std::string, bool>& inputs, const Profile& profile) {
  double probability = 1;
  for (auto& [pin, level] : inputs) {
    double duty = profile.duty(pin);
    probability *= level ? duty : 1 - duty;
  }
  return probability;
}

VectorLevels vector_levels(const std::map<std::string, bool>& inputs, const std::map<std::string, double>& nets,
                           const Profile& profile) {
  return {inputs, vector_probability(inputs, profile), nets};
}

namespace {

double level_of(const netlist::Subckt& subckt, const netlist::Transistor& transistor, const VectorLevels& vector,
                const std::string& role, const std::string& net) {
  auto level = vector.nets.find(net);
  if (level == vector.nets.end())
    throw Error(fmt::format("{} {}: no level for {} net {}", subckt.name, transistor.name, role, net));
  return level->second;
}

bool gate_at_stress(const netlist::Subckt& subckt, const netlist::Transistor& transistor, const VectorLevels& vector,
                    double vdd) {
  double gate = level_of(subckt, transistor, vector, "gate", transistor.gate);
  bool low = gate < (0.5 - mid_rail_band) * vdd;
  bool high = gate > (0.5 + mid_rail_band) * vdd;
  if (!low && !high)
    throw Error(fmt::format("{} vector {}: gate of {} at {:.4f} V, within {:g} % of VDD of VDD/2 ({:.4f} V), so the "
                            "operating point is broken",
                            subckt.name, characterise::condition(vector.inputs, subckt.ports), transistor.name, gate, 100 * mid_rail_band,
                            vdd / 2));
  return transistor.channel == Channel::pmos ? low : high;
}

bool source_at_rail(const netlist::Subckt& subckt, const netlist::Transistor& transistor,
                    const VectorLevels& vector, double vdd) {
  double drain = level_of(subckt, transistor, vector, "drain", transistor.drain);
  double source = level_of(subckt, transistor, vector, "source", transistor.source);
  if (transistor.channel == Channel::pmos) return std::max(drain, source) >= vdd - rail_margin * vdd;
  return std::min(drain, source) <= rail_margin * vdd;
}

}  // namespace

StressRule rule_from_name(const std::string& name) {
  if (name == "gate_only") return StressRule::gate_only;
  if (name == "stack_aware") return StressRule::stack_aware;
  throw Error(fmt::format("stress rule '{}' is not gate_only or stack_aware", name));
}

std::string rule_name(StressRule rule) { return rule == StressRule::gate_only ? "gate_only" : "stack_aware"; }

std::vector<TransistorStress> stress_fractions(const netlist::Subckt& subckt,
                                               const std::vector<VectorLevels>& vectors, double vdd,
                                               StressRule rule) {
  if (vectors.empty()) throw Error(fmt::format("{}: no input vectors", subckt.name));
  double total = 0;
  for (auto& vector : vectors) total += vector.probability;
  if (std::abs(total - 1) > 1e-9)
    throw Error(fmt::format("{}: vector probabilities add up to {}, not 1", subckt.name, total));

  auto positions = stack_positions(subckt);
  std::vector<TransistorStress> stresses;
  for (auto& transistor : subckt.transistors) {
    TransistorStress stress{transistor.name, transistor.channel, positions.at(transistor.name), 0};
    for (auto& vector : vectors) {
      bool stressed = gate_at_stress(subckt, transistor, vector, vdd);
      // Read the channel levels in every vector, so a missing one fails even where the gate never stresses
      if (rule == StressRule::stack_aware) stressed = source_at_rail(subckt, transistor, vector, vdd) && stressed;
      if (stressed) stress.gamma += vector.probability;
    }
    stresses.push_back(stress);
  }
  return stresses;
}

std::map<std::string, int> stack_positions(const netlist::Subckt& subckt) {
  // Nets where both channel types meet are stage outputs; a chain stops there
  std::map<std::string, std::set<Channel>> meeting;
  for (auto& transistor : subckt.transistors) {
    meeting[transistor.drain].insert(transistor.channel);
    meeting[transistor.source].insert(transistor.channel);
  }

  std::map<std::string, int> positions;
  for (auto channel : {Channel::pmos, Channel::nmos}) {
    std::string rail = channel == Channel::pmos ? "VDD" : "VSS";
    std::map<std::string, int> depth{{rail, 0}};
    std::deque<std::string> queue{rail};
    while (!queue.empty()) {
      auto net = queue.front();
      queue.pop_front();
      if (net != rail && meeting[net].size() > 1) continue;
      for (auto& transistor : subckt.transistors) {
        if (transistor.channel != channel || positions.count(transistor.name)) continue;
        auto end = netlist::channel_end(transistor, net);
        if (!end) continue;
        auto& far = *end;
        positions[transistor.name] = depth[net] + 1;
        if (!depth.count(far)) {
          depth[far] = depth[net] + 1;
          queue.push_back(far);
        }
      }
    }
  }
  for (auto& transistor : subckt.transistors)
    if (!positions.count(transistor.name))
      throw Error(fmt::format("{} {}: no channel path to its rail", subckt.name, transistor.name));
  return positions;
}

}  // namespace snaq::bti
