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

bool is_clear_pin(const characterise::FlipFlop& ff, const std::string& pin) {
  if (!ff.clear) return false;
  auto& variables = ff.clear->variables();
  return std::find(variables.begin(), variables.end(), pin) != variables.end();
}

// The level of a clear pin that keeps the clear off whatever the clear's other pins do
bool inactive_level(const characterise::Cell& cell, const std::string& pin) {
  std::vector<std::string> others;
  for (auto& variable : cell.ff->clear->variables())
    if (variable != pin) others.push_back(variable);

  std::vector<bool> inactive;
  for (bool level : {true, false}) {
    bool off = true;
    for (auto levels : characterise::input_vectors(others)) {
      levels[pin] = level;
      off = off && !cell.ff->clear->evaluate(levels);
    }
    if (off) inactive.push_back(level);
  }
  if (inactive.empty())
    throw Error(fmt::format("{}: no level of clear pin {} keeps {} off alone, so the profile must give {} a duty",
                            cell.name, pin, cell.ff->clear->text(), pin));
  return inactive.front();
}

const characterise::FlipFlop& flip_flop(const characterise::Cell& cell) {
  if (!cell.sequential()) throw Error(fmt::format("{}: not a sequential cell", cell.name));
  return *cell.ff;
}

}  // namespace

double sequential_pin_duty(const characterise::Cell& cell, const std::string& pin, const Profile& profile) {
  auto& ff = flip_flop(cell);
  if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
    throw Error(fmt::format("{}: {} is not an input", cell.name, pin));
  if (pin == ff.clocked_on) return clock_duty;
  if (is_clear_pin(ff, pin)) {
    auto own = profile.pin_duty.find(pin);
    if (own != profile.pin_duty.end()) return own->second;
    return inactive_level(cell, pin) ? 1 : 0;
  }
  return profile.duty(pin);
}

double stored_bit_duty(const characterise::Cell& cell, const Profile& profile) {
  auto& ff = flip_flop(cell);
  double duty = 0;
  for (auto& levels : characterise::input_vectors(ff.next_state.variables())) {
    if (!ff.next_state.evaluate(levels)) continue;
    double probability = 1;
    for (auto& [pin, level] : levels) {
      double pin_duty = sequential_pin_duty(cell, pin, profile);
      probability *= level ? pin_duty : 1 - pin_duty;
    }
    duty += probability;
  }
  return duty;
}

double stored_vector_probability(const characterise::Cell& cell, const std::map<std::string, bool>& inputs,
                                 bool bit, const Profile& profile) {
  flip_flop(cell);
  for (auto& pin : cell.inputs)
    if (!inputs.count(pin))
      throw Error(fmt::format("{} vector {}: no level for input {}", cell.name,
                              characterise::condition(inputs, cell.inputs), pin));
  if (inputs.size() != cell.inputs.size())
    throw Error(fmt::format("{}: a vector of {} pins for {} inputs", cell.name, inputs.size(), cell.inputs.size()));

  bool cleared = cell.cleared(inputs);
  if (cleared && bit)
    throw Error(fmt::format("{} vector {}: the clear holds the bit at 0, so there is no vector with bit 1", cell.name,
                            characterise::condition(inputs, cell.inputs)));

  double probability = 1;
  for (auto& [pin, level] : inputs) {
    double duty = sequential_pin_duty(cell, pin, profile);
    probability *= level ? duty : 1 - duty;
  }
  if (cleared) return probability;
  double bit_duty = stored_bit_duty(cell, profile);
  return probability * (bit ? bit_duty : 1 - bit_duty);
}

VectorLevels stored_vector_levels(const characterise::Cell& cell, const std::map<std::string, bool>& inputs, bool bit,
                                  const std::map<std::string, double>& nets, const Profile& profile) {
  return {inputs, stored_vector_probability(cell, inputs, bit, profile), nets, bit};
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
    throw Error(fmt::format("{} vector {}{}: gate of {} at {:.4f} V, within {:g} % of VDD of VDD/2 ({:.4f} V), so "
                            "the operating point is broken",
                            subckt.name, characterise::condition(vector.inputs, subckt.ports),
                            vector.bit ? fmt::format(" with bit {}", *vector.bit ? 1 : 0) : "", transistor.name, gate,
                            100 * mid_rail_band, vdd / 2));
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
    // Rounding can carry a device stressed in every vector an ulp or two past 1, and
    // the model refuses that; the total is already within 1e-9 of 1, so cap it there
    stress.gamma = std::min(stress.gamma, 1.0);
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

    // Pass devices, nearest first, so that a chain of them counts up from its driver
    while (true) {
      std::vector<std::pair<const netlist::Transistor*, int>> candidates;
      int nearest = 0;
      for (auto& transistor : subckt.transistors) {
        if (transistor.channel != channel || positions.count(transistor.name)) continue;
        int place = 0;
        for (auto& end : {transistor.drain, transistor.source}) {
          auto found = depth.find(end);
          if (found != depth.end() && (place == 0 || found->second + 1 < place)) place = found->second + 1;
        }
        if (place == 0) continue;
        candidates.push_back({&transistor, place});
        if (nearest == 0 || place < nearest) nearest = place;
      }
      if (candidates.empty()) break;
      for (auto& [transistor, place] : candidates) {
        if (place != nearest) continue;
        positions[transistor->name] = place;
        for (auto& end : {transistor->drain, transistor->source})
          if (!depth.count(end)) depth[end] = place;
      }
    }
  }
  for (auto& transistor : subckt.transistors)
    if (!positions.count(transistor.name))
      throw Error(fmt::format("{} {}: no channel path to its rail", subckt.name, transistor.name));
  return positions;
}

}  // namespace snaq::bti
