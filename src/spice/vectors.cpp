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

}  // namespace

std::vector<OperatingPoint> run_vectors(Session& session, const characterise::Cell& cell,
                                        const characterise::Corner& corner, const netlist::Subckt& subckt,
                                        const std::filesystem::path& netlist, const std::filesystem::path& decks) {
  session.load(characterise::cell_deck(decks / "vectors.sp", cell, corner, subckt, netlist));

  std::set<std::string> nets;
  for (auto& transistor : subckt.transistors) nets.insert({transistor.gate, transistor.drain, transistor.source});

  std::vector<OperatingPoint> points;
  for (auto& inputs : characterise::input_vectors(cell.inputs)) {
    for (auto& command : characterise::hold_commands(inputs, corner.vdd)) session.command(command);
    session.command("op");

    OperatingPoint point;
    point.inputs = inputs;
    for (auto& net : nets) point.nets[net] = session.vector(spice_node(subckt, net)).at(0);

    double output = session.vector(spice_node(subckt, cell.output)).at(0);
    double expected = cell.function.evaluate(inputs) ? corner.vdd : 0;
    if (std::abs(output - expected) > 0.1 * corner.vdd)
      throw Error(fmt::format("{} {}: output at {:.3f} V, but the function gives {:.2f} V", cell.name,
                              characterise::condition(inputs, cell.inputs), output, expected));
    points.push_back(point);
  }
  session.clear();
  return points;
}

std::vector<bti::VectorLevels> levels_under(const std::vector<OperatingPoint>& points, const bti::Profile& profile) {
  std::vector<bti::VectorLevels> levels;
  for (auto& point : points) levels.push_back(bti::vector_levels(point.inputs, point.nets, profile));
  return levels;
}

}  // namespace snaq::spice
