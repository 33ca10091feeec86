#include "bti/stress.h"

#include <cmath>
#include <deque>
#include <set>

#include <fmt/format.h>

#include "characterise/arcs.h"
#include "characterise/bench.h"
#include "text.h"

namespace snaq::bti {

namespace {

std::string spice_node(const netlist::Subckt& subckt, const std::string& net) {
  if (net == "VDD") return "vdd";
  if (net == "VSS") return "vss";
  if (subckt.is_port(net)) return characterise::net_name(net);
  return "xdut." + lower(net);
}

}  // namespace

double vector_probability(const std::map<std::string, bool>& inputs, const Profile& profile) {
  double probability = 1;
  for (auto& [pin, level] : inputs) {
    double duty = profile.duty(pin);
    probability *= level ? duty : 1 - duty;
  }
  return probability;
}

std::vector<VectorLevels> run_vectors(spice::Session& session, const characterise::Cell& cell,
                                      const characterise::Corner& corner, const netlist::Subckt& subckt,
                                      const std::filesystem::path& netlist, const std::filesystem::path& decks,
                                      const Profile& profile) {
  session.load(characterise::cell_deck(decks / "vectors.sp", cell, corner, subckt, netlist));

  std::set<std::string> gates;
  for (auto& transistor : subckt.transistors) gates.insert(transistor.gate);

  std::vector<VectorLevels> levels;
  for (auto& inputs : characterise::input_vectors(cell.inputs)) {
    for (auto& command : characterise::hold_commands(inputs, corner.vdd)) session.command(command);
    session.command("op");

    VectorLevels vector;
    vector.inputs = inputs;
    vector.probability = vector_probability(inputs, profile);
    for (auto& gate : gates) vector.nets[gate] = session.vector(spice_node(subckt, gate)).at(0);

    double output = session.vector(spice_node(subckt, cell.output)).at(0);
    double expected = cell.function.evaluate(inputs) ? corner.vdd : 0;
    if (std::abs(output - expected) > 0.1 * corner.vdd)
      throw Error(fmt::format("{} {}: output at {:.3f} V, but the function gives {:.2f} V", cell.name,
                              characterise::condition(inputs, cell.inputs), output, expected));
    levels.push_back(vector);
  }
  session.clear();
  return levels;
}

std::vector<TransistorStress> stress_fractions(const netlist::Subckt& subckt,
                                               const std::vector<VectorLevels>& vectors, double vdd) {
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
      auto level = vector.nets.find(transistor.gate);
      if (level == vector.nets.end())
        throw Error(fmt::format("{} {}: no level for gate net {}", subckt.name, transistor.name, transistor.gate));
      bool stressed = transistor.channel == Channel::pmos ? level->second < vdd / 2 : level->second > vdd / 2;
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
        std::string far;
        if (transistor.source == net)
          far = transistor.drain;
        else if (transistor.drain == net)
          far = transistor.source;
        else
          continue;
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
