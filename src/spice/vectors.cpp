#include "spice/vectors.h"

#include <cmath>
#include <set>

#include <fmt/format.h>

#include "characterise/arcs.h"
#include "characterise/deck.h"
#include "text.h"

namespace snaq::spice {

namespace {

std::string spice_node(const netlist::Subckt& subckt, const std::string& net) {
  if (net == "VDD") return "vdd";
  if (net == "VSS") return "vss";
  if (subckt.is_port(net)) return characterise::net_name(net);
  return "xdut." + lower(net);
}

OperatingPoint operating_point(Session& session, const characterise::Corner& corner, const netlist::Subckt& subckt,
                               const std::set<std::string>& nets, const std::map<std::string, bool>& inputs) {
  for (auto& command : characterise::hold_commands(inputs, corner.vdd)) session.command(command);
  session.command("op");

  OperatingPoint point;
  point.inputs = inputs;
  for (auto& net : nets) point.nets[net] = session.vector(spice_node(subckt, net)).at(0);
  point.leakage = -session.vector(characterise::branch("vdd")).at(0) * corner.vdd;
  return point;
}

// A failed write leaves the loop at the other rail, not near VDD/2, so only the
// outputs against the bit show it
void check_bit(const characterise::Cell& cell, const characterise::Corner& corner, const OperatingPoint& point) {
  std::string wrong;
  for (auto& pin : cell.output_pins()) {
    double level = point.nets.at(pin);
    double rail = cell.output_level(pin, point.inputs, *point.bit) ? corner.vdd : 0;
    if (std::abs(level - rail) > 0.1 * corner.vdd)
      wrong += fmt::format(" {} at {:.3f} V against {:.2f} V;", pin, level, rail);
  }
  if (!wrong.empty())
    throw Error(fmt::format("{} vector {} with bit {}: the operating point does not hold the bit:{}", cell.name,
                            characterise::condition(point.inputs, cell.inputs), *point.bit ? 1 : 0,
                            wrong.substr(0, wrong.size() - 1)));
}

}  // namespace

std::vector<OperatingPoint> run_vectors(Session& session, const characterise::Cell& cell,
                                        const characterise::Corner& corner, const netlist::Subckt& subckt,
                                        const std::filesystem::path& netlist, const std::filesystem::path& decks) {
  return run_vectors(session, cell, corner, subckt, [&](bool bit) {
    return characterise::cell_deck(decks / "vectors.sp", cell, corner, subckt, netlist, {}, {}, bit);
  });
}

std::vector<OperatingPoint> run_vectors(Session& session, const characterise::Cell& cell,
                                        const characterise::Corner& corner, const netlist::Subckt& subckt,
                                        const VectorDeck& deck) {
  std::set<std::string> nets;
  for (auto& transistor : subckt.transistors) nets.insert({transistor.gate, transistor.drain, transistor.source});
  for (auto& pin : cell.output_pins())
    if (!nets.count(pin)) throw Error(fmt::format("{}: no transistor drives output {}", cell.name, pin));

  std::vector<OperatingPoint> points;
  if (!cell.sequential()) {
    session.load(deck(false));
    for (auto& inputs : characterise::input_vectors(cell.inputs)) {
      auto point = operating_point(session, corner, subckt, nets, inputs);
      double output = point.nets.at(cell.output);
      double expected = cell.function.evaluate(inputs) ? corner.vdd : 0;
      if (std::abs(output - expected) > 0.1 * corner.vdd)
        throw Error(fmt::format("{} {}: output at {:.3f} V, but the function gives {:.2f} V", cell.name,
                                characterise::condition(inputs, cell.inputs), output, expected));
      points.push_back(point);
    }
    session.clear();
    return points;
  }

  // A plain op lands on Q = 0 whatever the vector, so each bit runs in a deck whose
  // .nodeset steers the storage loops to it
  auto vectors = characterise::stored_vectors(cell);
  points.resize(vectors.size());
  for (bool bit : {false, true}) {
    session.load(deck(bit));
    for (size_t i = 0; i < vectors.size(); ++i) {
      if (vectors[i].bit != bit) continue;
      points[i] = operating_point(session, corner, subckt, nets, vectors[i].inputs);
      points[i].bit = bit;
      check_bit(cell, corner, points[i]);
    }
    session.clear();
  }
  return points;
}

std::vector<bti::VectorLevels> levels_under(const std::vector<OperatingPoint>& points, const bti::Profile& profile) {
  std::vector<bti::VectorLevels> levels;
  for (auto& point : points) {
    if (point.bit) throw Error("a vector with a stored bit needs its cell's flip-flop to weigh it");
    levels.push_back(bti::vector_levels(point.inputs, point.nets, profile));
  }
  return levels;
}

std::vector<bti::VectorLevels> levels_under(const std::vector<OperatingPoint>& points, const characterise::Cell& cell,
                                            const bti::Profile& profile) {
  if (!cell.sequential()) return levels_under(points, profile);
  std::vector<bti::VectorLevels> levels;
  for (auto& point : points) {
    if (!point.bit)
      throw Error(fmt::format("{} vector {}: no stored bit", cell.name,
                              characterise::condition(point.inputs, cell.inputs)));
    levels.push_back(bti::stored_vector_levels(cell, point.inputs, *point.bit, point.nets, profile));
  }
  return levels;
}

}  // namespace snaq::spice
