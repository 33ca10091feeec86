#include "report/derate.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

#include "characterise/grid.h"
#include "formats/files.h"
#include "text.h"

namespace snaq::report {

namespace {

constexpr double point_tolerance = 1e-9;

bool same(double a, double b) { return std::abs(a - b) <= point_tolerance * std::max(std::abs(a), std::abs(b)); }

const characterise::Point* find_point(const std::map<characterise::PointKey, characterise::Point>& points,
                                      double slew, double load) {
  for (auto& [key, point] : points)
    if (same(key.first, slew) && same(key.second, load)) return &point;
  return nullptr;
}

}  // namespace

formats::UnitColumns unit_columns(const liberty::Units& units) {
  return {unit_name(units.time, "s"), unit_name(units.capacitance, "f")};
}

std::string Arc::table() const { return characterise::table_name(characterise::Quantity::delay, edge); }

bool Arc::sequential() const {
  return std::any_of(states.begin(), states.end(),
                     [](const characterise::SideState& state) { return state.sequential(); });
}

std::string Arc::pins() const { return sequential() ? pin + "->" + output : pin; }

bool Arc::input_rising(const characterise::SideState& state) const { return state.input_rising(edge); }

std::string Arc::name(const std::string& cell) const { return fmt::format("{}/{}/{}/{}", cell, pins(), when, table()); }

const std::string& arc_output(const characterise::Cell& cell, const Arc& arc) {
  return arc.output.empty() ? cell.output : arc.output;
}

namespace {

// A group per output that the pin's clock or clear drives, with the edges it gives
void sequential_arcs(const characterise::Cell& cell, const std::string& pin,
                     const std::vector<characterise::SideState>& states, std::vector<Arc>& arcs) {
  for (auto& output : cell.output_pins()) {
    std::vector<characterise::SideState> group;
    for (auto& state : states)
      if (state.output == output) group.push_back(state);
    if (group.empty()) continue;
    for (auto& state : group)
      if (state.type != group.front().type)
        throw Error(fmt::format("{}: the arcs from {} to {} are of more than one timing type", cell.name, pin, output));
    for (auto edge : group.front().output_edges()) arcs.push_back({pin, "default", edge, group, output});
  }
}

}  // namespace

std::vector<Arc> library_arcs(const characterise::Cell& cell, const std::set<std::string>& left_out) {
  std::vector<Arc> arcs;
  for (auto& pin : cell.inputs) {
    if (left_out.count(pin)) continue;
    auto states = characterise::side_states(cell, pin);
    if (cell.sequential()) {
      sequential_arcs(cell, pin, states, arcs);
      continue;
    }
    for (auto edge : {characterise::rise, characterise::fall}) {
      arcs.push_back({pin, "default", edge, states, cell.output});
      if (states.size() > 1)
        for (auto& state : states) arcs.push_back({pin, state.when(), edge, {state}, cell.output});
    }
  }
  return arcs;
}

Arc library_arc(const characterise::Cell& cell, const std::string& pin, const std::string& when,
                const std::string& table) {
  auto input = pin.substr(0, pin.find("->"));
  if (std::find(cell.inputs.begin(), cell.inputs.end(), input) == cell.inputs.end())
    throw Error(fmt::format("{} has no input pin {}", cell.name, input));
  for (auto& arc : library_arcs(cell))
    if (arc.pins() == pin && arc.when == when && arc.table() == table) return arc;
  throw Error(fmt::format("{} has no library arc {}/{}/{}", cell.name, pin, when, table));
}

characterise::CellResult read_result(const std::filesystem::path& path, const characterise::Cell& cell) {
  try {
    return characterise::cell_result_from_json(nlohmann::json::parse(read_file(path)), cell);
  } catch (const std::exception& error) {
    throw Error(fmt::format("table file {} does not read: {}", path.string(), error.what()));
  }
}

std::set<std::string> left_out_pins(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                    const characterise::CellResult& aged) {
  std::set<std::string> pins;
  for (auto* result : {&fresh, &aged})
    for (auto& pin : result->excluded_pins())
      if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end()) pins.insert(pin);
  return pins;
}

double arc_delay(const characterise::CellResult& result, const Arc& arc, double slew, double load,
                 const std::string& source) {
  std::vector<const characterise::Point*> points;
  for (auto& state : arc.states) {
    auto found = std::find_if(result.states.begin(), result.states.end(),
                              [&](const characterise::SideState& other) { return other.key() == state.key(); });
    if (found == result.states.end())
      throw Error(fmt::format("{}: side state {} is missing in {}", arc.name(result.cell), state.key(), source));
    size_t index = static_cast<size_t>(found - result.states.begin());
    if (index >= result.grid.points.size())
      throw Error(fmt::format("{}: side state {} has no points in {}", arc.name(result.cell), state.key(), source));
    auto* point = find_point(result.grid.points[index], slew, load);
    if (!point)
      throw Error(fmt::format("{}: no point at {} for {} in {}", arc.name(result.cell), characterise::point_text(slew, load),
                              state.key(), source));
    points.push_back(point);
  }
  if (points.empty()) throw Error(fmt::format("{}: the arc has no side state", arc.name(result.cell)));
  return points[characterise::slowest(points, arc.edge)]->delay[arc.edge];
}

std::string unit_name(double scale, const std::string& base) {
  static const std::vector<std::pair<double, std::string>> prefixes = {
      {1, ""}, {1e-3, "m"}, {1e-6, "u"}, {1e-9, "n"}, {1e-12, "p"}, {1e-15, "f"}};
  for (auto& [value, prefix] : prefixes)
    if (same(scale, value)) return prefix + base;
  throw Error(fmt::format("a library unit of {:g} {} has no plain name", scale, base));
}

double csv_number(const std::string& text, const std::string& where) {
  try {
    size_t used = 0;
    double value = std::stod(text, &used);
    if (used == text.size() && std::isfinite(value)) return value;
  } catch (const std::exception&) {
  }
  throw Error(fmt::format("{}: '{}' is not a number", where, text));
}

std::vector<DerateRow> derate_rows(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                   const characterise::CellResult& aged, const liberty::Index& index,
                                   const liberty::Units& units, const std::set<std::string>& left_out) {
  auto fresh_source = fmt::format("the fresh tables of {}", fresh.corner_state);
  auto aged_source = fmt::format("the aged tables of {}", aged.corner_state);
  std::vector<DerateRow> rows;
  for (auto& arc : library_arcs(cell, left_out))
    for (double slew : index.slew)
      for (double load : index.load) {
        double fresh_delay = arc_delay(fresh, arc, slew * units.time, load * units.capacitance, fresh_source);
        double aged_delay = arc_delay(aged, arc, slew * units.time, load * units.capacitance, aged_source);
        rows.push_back({cell.name, arc.pins(), arc.when, arc.table(), slew, load, fresh_delay / units.time,
                        aged_delay / units.time, (aged_delay - fresh_delay) / units.time});
      }
  return rows;
}

std::string derate_csv(const Derate& derate) {
  auto names = unit_columns(derate.units);
  auto columns = formats::derate_columns(names);
  std::string text = formats::csv_header(columns) + "\n";
  for (auto& row : derate.rows)
    text += formats::csv_line(columns, {{"cell", row.cell},
                                        {"pin", row.pin},
                                        {"when", row.when},
                                        {"table", row.table},
                                        {names.in_time("input_slew"), fmt::format("{:.9g}", row.slew)},
                                        {names.in_capacitance("load"), fmt::format("{:.9g}", row.load)},
                                        {names.in_time("fresh"), fmt::format("{:.9g}", row.fresh)},
                                        {names.in_time("aged"), fmt::format("{:.9g}", row.aged)},
                                        {names.in_time("increase"), fmt::format("{:.9g}", row.increase)}}) +
            "\n";
  return text;
}

Derate parse_derate(const std::string& text, const liberty::Units& units, const std::string& source) {
  Derate derate{units, {}};
  auto names = unit_columns(units);
  for (auto& line : formats::read_csv(text, formats::derate_columns(names), source)) {
    auto where = fmt::format("{} line {}", source, line.line);
    DerateRow row{line.at("cell"), line.at("pin"), line.at("when"), line.at("table")};
    if (row.table != "cell_rise" && row.table != "cell_fall")
      throw Error(fmt::format("{}: table '{}' is neither cell_rise nor cell_fall", where, row.table));
    row.slew = csv_number(line.at(names.in_time("input_slew")), where);
    row.load = csv_number(line.at(names.in_capacitance("load")), where);
    row.fresh = csv_number(line.at(names.in_time("fresh")), where);
    row.aged = csv_number(line.at(names.in_time("aged")), where);
    row.increase = csv_number(line.at(names.in_time("increase")), where);
    derate.rows.push_back(row);
  }
  if (derate.rows.empty()) throw Error(fmt::format("{}: no rows", source));
  return derate;
}

characterise::Table increase_table(const Derate& derate, const std::string& cell, const std::string& pin,
                                   const std::string& when, const std::string& table) {
  auto name = fmt::format("{}/{}/{}/{}", cell, pin, when, table);
  std::map<std::pair<double, double>, double> values;
  characterise::Table result;
  for (auto& row : derate.rows) {
    if (row.cell != cell || row.pin != pin || row.when != when || row.table != table) continue;
    if (!values.emplace(std::pair{row.slew, row.load}, row.increase).second)
      throw Error(fmt::format("derate file: {} has two rows at {:g}, {:g}", name, row.slew, row.load));
    result.index1.push_back(row.slew);
    result.index2.push_back(row.load);
  }
  if (values.empty()) throw Error(fmt::format("derate file has no arc {}", name));

  for (auto* axis : {&result.index1, &result.index2}) {
    std::sort(axis->begin(), axis->end());
    axis->erase(std::unique(axis->begin(), axis->end()), axis->end());
  }
  for (double slew : result.index1) {
    std::vector<double> row;
    for (double load : result.index2) {
      auto found = values.find({slew, load});
      if (found == values.end())
        throw Error(fmt::format("derate file: {} has no row at {:g}, {:g}", name, slew, load));
      row.push_back(found->second);
    }
    result.values.push_back(row);
  }
  result.check();
  return result;
}

std::vector<CellBound> derate_bounds(const Derate& derate) {
  double least = bound_least_fresh / derate.units.time;
  std::vector<CellBound> bounds;
  std::map<std::string, size_t> places;
  for (auto& row : derate.rows) {
    auto [found, added] = places.emplace(row.cell, bounds.size());
    if (added) bounds.push_back({row.cell, 0, "", "", "", 0, 0});
    if (!(row.fresh >= least)) continue;

    auto& bound = bounds[found->second];
    double factor = row.aged / row.fresh;
    if (factor > bound.factor) bound = {row.cell, factor, row.pin, row.when, row.table, row.slew, row.load};
  }
  for (auto& bound : bounds)
    if (bound.factor == 0)
      throw Error(fmt::format("{} has no fresh delay of {:g} ps or more, so it gets no derate bound", bound.cell,
                              bound_least_fresh * 1e12));
  return bounds;
}

std::string derate_tcl(const std::vector<CellBound>& bounds, const std::string& first_line) {
  auto text = fmt::format("# {}\n", first_line);
  text += fmt::format(
      "# A bound for a quick STA run with the fresh library, not the ageing model. Each cell's\n"
      "# factor is its largest aged-to-fresh delay ratio over its arcs and the kit's index\n"
      "# points whose fresh delay is at least {:g} ps, and points below that are not bounded.\n",
      bound_least_fresh * 1e12);
  for (auto& bound : bounds)
    text += fmt::format("set_timing_derate -cell_delay -late {:.6f} [get_lib_cells */{}]\n", bound.factor,
                        bound.cell);
  return text;
}

}  // namespace snaq::report
