#include "liberty/writer.h"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "text.h"

namespace snaq::liberty {

namespace {

using characterise::Quantity;
using characterise::Table;
using characterise::Transition;

std::string number(double value) { return fmt::format("{:.6g}", value); }

std::string list(const std::vector<double>& values, double scale) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + number(value / scale);
  return text;
}

std::string shape(const characterise::Grid& grid) {
  return fmt::format("{}x{}", grid.slew.size(), grid.load.size());
}

class Writer {
 public:
  Writer(const Header& header) : units_(header.units) {}

  void line(int depth, const std::string& text) { out_ += std::string(2 * depth, ' ') + text + "\n"; }

  void table(int depth, const std::string& name, const std::string& template_name, const Table& table, double scale) {
    line(depth, fmt::format("{} ({}) {{", name, template_name));
    line(depth + 1, fmt::format("index_1 (\"{}\");", list(table.index1, units_.time)));
    line(depth + 1, fmt::format("index_2 (\"{}\");", list(table.index2, units_.capacitance)));
    line(depth + 1, "values ( \\");
    for (size_t row = 0; row < table.values.size(); ++row)
      line(depth + 2, fmt::format("\"{}\"{}", list(table.values[row], scale),
                                  row + 1 < table.values.size() ? ", \\" : " \\"));
    line(depth + 1, ");");
    line(depth, "}");
  }

  std::string text() const { return out_; }
  const Units& units() const { return units_; }

 private:
  Units units_;
  std::string out_;
};

std::string sdf_condition(const std::map<std::string, bool>& others) {
  std::string text;
  for (auto& [pin, level] : others)
    text += fmt::format("{}{} == 1'b{}", text.empty() ? "" : " && ", pin, level ? 1 : 0);
  return text;
}

void write_arc(Writer& writer, const characterise::CellResult& result, const std::vector<size_t>& states,
               const std::string& pin, const std::string& sense, const characterise::SideState* state) {
  auto& units = writer.units();
  auto templates = shape(result.grid);
  writer.line(3, "timing () {");
  writer.line(4, fmt::format("related_pin : \"{}\";", pin));
  if (state) {
    writer.line(4, fmt::format("when : \"{}\";", state->when()));
    writer.line(4, fmt::format("sdf_cond : \"{}\";", sdf_condition(state->others)));
  }
  writer.line(4, fmt::format("timing_sense : {};", sense));
  writer.line(4, "timing_type : combinational;");
  for (auto edge : {Transition::rise, Transition::fall}) {
    writer.table(4, characterise::table_name(Quantity::delay, edge), "delay_" + templates,
                 characterise::default_table(result.grid, states, Quantity::delay, edge), units.time);
    writer.table(4, characterise::table_name(Quantity::slew, edge), "delay_" + templates,
                 characterise::default_table(result.grid, states, Quantity::slew, edge), units.time);
  }
  writer.line(3, "}");

  writer.line(3, "internal_power () {");
  writer.line(4, fmt::format("related_pin : \"{}\";", pin));
  if (state) writer.line(4, fmt::format("when : \"{}\";", state->when()));
  for (auto edge : {Transition::rise, Transition::fall})
    writer.table(4, characterise::table_name(Quantity::energy, edge), "energy_" + templates,
                 characterise::default_table(result.grid, states, Quantity::energy, edge), units.energy());
  writer.line(3, "}");
}

void write_cell(Writer& writer, const LibraryCell& entry) {
  auto& cell = *entry.cell;
  auto& result = entry.result;
  auto& units = writer.units();

  writer.line(1, fmt::format("cell ({}) {{", cell.name));
  writer.line(2, fmt::format("area : {};", number(entry.area)));

  double total = 0;
  for (auto& leakage : result.leakage) total += leakage.power;
  writer.line(2, fmt::format("cell_leakage_power : {};", number(total / result.leakage.size() / units.leakage_power)));
  for (auto& leakage : result.leakage) {
    writer.line(2, "leakage_power () {");
    writer.line(3, fmt::format("value : {};", number(leakage.power / units.leakage_power)));
    writer.line(3, fmt::format("when : \"{}\";", characterise::condition(leakage.inputs, cell.inputs)));
    writer.line(2, "}");
  }

  double largest_slew = result.grid.slew.back();
  for (auto& pin : cell.inputs) {
    auto& capacitance = result.capacitance.at(pin);
    writer.line(2, fmt::format("pin ({}) {{", pin));
    writer.line(3, "direction : input;");
    writer.line(3, fmt::format("capacitance : {};", number(0.5 * (capacitance.rise + capacitance.fall) / units.capacitance)));
    writer.line(3, fmt::format("rise_capacitance : {};", number(capacitance.rise / units.capacitance)));
    writer.line(3, fmt::format("rise_capacitance_range ({}, {});", number(capacitance.rise_low / units.capacitance),
                               number(capacitance.rise_high / units.capacitance)));
    writer.line(3, fmt::format("fall_capacitance : {};", number(capacitance.fall / units.capacitance)));
    writer.line(3, fmt::format("fall_capacitance_range ({}, {});", number(capacitance.fall_low / units.capacitance),
                               number(capacitance.fall_high / units.capacitance)));
    writer.line(3, fmt::format("max_transition : {};", number(largest_slew / units.time)));
    writer.line(2, "}");
  }

  writer.line(2, fmt::format("pin ({}) {{", cell.output));
  writer.line(3, "direction : output;");
  writer.line(3, fmt::format("function : \"{}\";", cell.function.text()));
  writer.line(3, fmt::format("max_capacitance : {};", number(result.grid.load.back() / units.capacitance)));
  auto excluded = result.excluded_pins();

  // The installed OpenSTA marks every arc without a condition into an output that
  // has conditional arcs as a default arc, even a pin's only one, and turns it off
  // with sta_cond_default_arcs_enabled 0. Such a cell gives every state a when.
  std::map<std::string, int> state_count;
  for (auto& state : result.states) state_count[state.pin] += 1;
  bool conditional = std::any_of(state_count.begin(), state_count.end(), [](auto& entry) { return entry.second > 1; });

  for (auto& pin : cell.inputs) {
    if (excluded.count(pin)) continue;
    std::vector<size_t> states;
    std::set<std::string> senses;
    for (size_t state = 0; state < result.states.size(); ++state)
      if (result.states[state].pin == pin) {
        states.push_back(state);
        senses.insert(result.states[state].sense());
      }
    auto sense = senses.size() == 1 ? *senses.begin() : std::string("non_unate");
    write_arc(writer, result, states, pin, sense, nullptr);
    if (conditional)
      for (size_t state : states)
        write_arc(writer, result, {state}, pin, result.states[state].sense(), &result.states[state]);
  }
  writer.line(2, "}");
  writer.line(1, "}");
}

}  // namespace

std::string write_library(const std::string& name, const std::string& first_line, const Header& header,
                          const characterise::Corner& corner, const std::vector<LibraryCell>& cells) {
  Writer writer(header);
  writer.line(0, fmt::format("/* {} */", first_line));
  writer.line(0, fmt::format("library ({}) {{", name));
  writer.line(1, "delay_model : table_lookup;");
  for (auto& statement : header.lines) writer.line(1, statement);
  writer.line(1, "nom_process : 1;");
  writer.line(1, fmt::format("nom_temperature : {};", number(corner.temperature)));
  writer.line(1, fmt::format("nom_voltage : {};", number(corner.vdd)));
  writer.line(1, fmt::format("operating_conditions ({}) {{", name));
  writer.line(2, "process : 1;");
  writer.line(2, fmt::format("temperature : {};", number(corner.temperature)));
  writer.line(2, fmt::format("voltage : {};", number(corner.vdd)));
  writer.line(1, "}");
  writer.line(1, fmt::format("default_operating_conditions : {};", name));

  // One template per table shape; each table gives its own index
  std::map<std::string, const characterise::Grid*> shapes;
  for (auto& entry : cells) shapes.emplace(shape(entry.result.grid), &entry.result.grid);
  for (auto& [size, grid] : shapes)
    for (auto [group, prefix, slew_variable] : {std::tuple{"lu_table_template", "delay", "input_net_transition"},
                                                std::tuple{"power_lut_template", "energy", "input_transition_time"}}) {
      writer.line(1, fmt::format("{} ({}_{}) {{", group, prefix, size));
      writer.line(2, fmt::format("variable_1 : {};", slew_variable));
      writer.line(2, "variable_2 : total_output_net_capacitance;");
      writer.line(2, fmt::format("index_1 (\"{}\");", list(grid->slew, header.units.time)));
      writer.line(2, fmt::format("index_2 (\"{}\");", list(grid->load, header.units.capacitance)));
      writer.line(1, "}");
    }

  for (auto& entry : cells) write_cell(writer, entry);
  writer.line(0, "}");
  return writer.text();
}

}  // namespace snaq::liberty
