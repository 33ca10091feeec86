#include "checks/bound.h"

#include <map>

#include <fmt/format.h>

#include "checks/playback.h"
#include "liberty/kit.h"
#include "liberty/tables.h"
#include "paths/sta.h"
#include "text.h"

namespace fs = std::filesystem;

namespace snaq::checks {

std::string bound_port(const std::string& cell, const std::string& pin) { return cell + "_" + pin; }

std::string bound_netlist(const std::vector<const characterise::Cell*>& cells, const std::string& top) {
  std::vector<std::string> ports, lines;
  for (auto* cell : cells) {
    std::string connections;
    for (auto& pin : cell->inputs) {
      ports.push_back(bound_port(cell->name, pin));
      lines.push_back(fmt::format("  input {};", ports.back()));
      connections += fmt::format(".{}({}), ", pin, ports.back());
    }
    ports.push_back(bound_port(cell->name, cell->output));
    lines.push_back(fmt::format("  output {};", ports.back()));
    connections += fmt::format(".{}({})", cell->output, ports.back());
    lines.push_back(fmt::format("  {} u_{} ({});", cell->name, cell->name, connections));
  }

  std::string text = fmt::format("module {} (", top);
  for (size_t place = 0; place < ports.size(); ++place) text += (place ? ", " : "") + ports[place];
  text += ");\n";
  for (auto& line : lines) text += line + "\n";
  return text + "endmodule\n";
}

std::vector<Comparison> derate_bound_check(const std::vector<const characterise::Cell*>& chosen,
                                           const BoundInputs& inputs, const std::vector<Comparison>& playback) {
  auto& units = inputs.derate.units;

  // A flip-flop's clock arc is timed by OpenSTA only from a defined clock, which the
  // one-cell design has none of
  std::vector<const characterise::Cell*> cells;
  for (auto* cell : chosen) {
    if (!cell->sequential()) {
      cells.push_back(cell);
      continue;
    }
    fmt::print("derate bound: {} left out, because its clock and reset arcs need a clocked design in OpenSTA\n",
               cell->name);
  }
  std::map<std::string, const Comparison*> direct;
  for (auto& comparison : playback) direct[comparison.key] = &comparison;

  // Default arcs at the playback's points, where the fresh delay is long enough
  struct Point {
    const characterise::Cell* cell;
    report::Arc arc;
    double slew, load;  // library units
    double reference;   // s
  };
  std::vector<Point> points;
  std::vector<paths::Query> queries;
  for (auto* cell : cells)
    for (auto& arc : derate_arcs(*cell, inputs.derate)) {
      if (arc.when != "default") continue;
      auto increase = report::increase_table(inputs.derate, cell->name, arc.pin, arc.when, arc.table());
      auto fresh = liberty::read_table(inputs.fresh_library, cell->name, cell->output, arc.pin, arc.table());
      for (auto [slew, load] : playback_points(increase.index1, increase.index2)) {
        if (!(fresh.lookup(slew, load) * units.time >= report::bound_least_fresh)) continue;
        auto key = playback_key(*cell, arc, slew, load);
        auto found = direct.find(key);
        if (found == direct.end()) throw Error(fmt::format("the derate bound has no direct aged run {}", key));
        points.push_back({cell, arc, slew, load, found->second->reference});
        queries.push_back({bound_port(cell->name, arc.pin), bound_port(cell->name, cell->output),
                           arc.edge == characterise::rise, slew * units.time, load * units.capacitance});
      }
    }
  if (points.empty()) throw Error("the derate bound has no point to check");

  // One OpenSTA session over a design of every cell
  fs::create_directories(inputs.folder);
  auto netlist = inputs.folder / "bound.v";
  write_file_atomic(netlist, bound_netlist(cells, "bound_top"));
  auto arrivals = paths::derated_arrivals(inputs.fresh_liberty, netlist, "bound_top", inputs.derate_tcl, queries,
                                          inputs.script, inputs.folder);

  std::vector<Comparison> comparisons;
  for (size_t place = 0; place < points.size(); ++place) {
    auto& point = points[place];
    Comparison comparison;
    comparison.key = fmt::format("derate_bound:{}/{:g}/{:g}", point.arc.name(point.cell->name), point.slew, point.load);
    comparison.item = fmt::format("{} {} {} at {}, s: the fresh library under the bound", point.cell->name,
                                  point.arc.pin, point.arc.table(),
                                  characterise::point_text(point.slew * units.time, point.load * units.capacitance));
    comparison.value = arrivals[place];
    comparison.reference = point.reference;
    comparison.bound = "at least the direct aged run";
    comparison.pass = point.reference > 0 && arrivals[place] >= point.reference;
    if (!(point.reference > 0)) comparison.item += ", the direct aged run failed";
    comparisons.push_back(comparison);
  }
  return comparisons;
}

}  // namespace snaq::checks
