#include "checks/checks.h"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "characterise/arcs.h"
#include "characterise/deck.h"
#include "characterise/characterise.h"
#include "characterise/testbench.h"
#include "liberty/tables.h"
#include "netlist/netlist.h"
#include "text.h"

namespace snaq::checks {

namespace {

using characterise::Transition;

// The reference run's step: 2 ps, or a hundredth of the written output edge where
// that is shorter. At typ and fast, inv_8's edges at 1 fF take 5 to 7 ps, where a
// fixed step is coarser than the characterisation's own.
constexpr double step_check_step = 2e-12;
constexpr double step_check_samples = 100;
constexpr double step_check_percent = 0.5;
constexpr double energy_factor = 1.1;
constexpr double leakage_factor = 1.1;
constexpr double capacitance_factor = 1.1;
constexpr double sense_window = 2e-9;

std::string factor_text(double factor) { return fmt::format("factor {:g}", factor); }

// The cell's first arc: its first pin in its first side state
characterise::SideState first_state(const characterise::Cell& cell) {
  auto states = characterise::side_states(cell, cell.inputs.front());
  if (states.empty()) throw Error(fmt::format("{}: its first pin {} has no arc", cell.name, cell.inputs.front()));
  return states.front();
}

std::string pin_text(const characterise::Cell& cell, const characterise::SideState& state) {
  if (state.sequential()) return fmt::format("{} {}->{}", cell.name, state.pin, state.output);
  auto when = written_when(cell, state);
  return when.empty() ? fmt::format("{} {}", cell.name, state.pin) : fmt::format("{} {} when {}", cell.name, state.pin, when);
}

std::string bit_text(const characterise::Cell& cell, const std::map<std::string, bool>& inputs, bool bit) {
  return fmt::format("{} vector {} with bit {}", cell.name, characterise::condition(inputs, cell.inputs), bit ? 1 : 0);
}

std::filesystem::path netlist_of(const Written& written, const characterise::Cell& cell) {
  return written.netlists / (cell.name + ".sp");
}

// A sequential cell's Testbench loads a circuit for each bit, and each clear removes one
void clear_circuits(spice::Session& session, const characterise::Cell& cell) {
  for (int circuit = 0; circuit < (cell.sequential() ? 2 : 1); ++circuit) session.clear();
}

// A written table of the state's own timing group
characterise::Table state_table(const Written& written, const characterise::Cell& cell,
                                const characterise::SideState& state, const std::string& table) {
  return liberty::read_table(written.library, cell.name, characterise::output_of(cell, state), state.pin, table,
                             written_when(cell, state));
}

const liberty::Group& pin_group(const liberty::Group& library, const std::string& cell, const std::string& pin) {
  auto* cell_group = library.child("cell", cell);
  if (!cell_group) throw Error(fmt::format("{}: no such cell in the library", cell));
  auto* group = cell_group->child("pin", pin);
  if (!group) throw Error(fmt::format("{}: no pin {}", cell, pin));
  return *group;
}

// Least load of the written tables
double least_load(const Written& written, const characterise::Cell& cell) {
  auto state = first_state(cell);
  auto name = characterise::table_name(characterise::Quantity::delay, state.output_edges().front());
  return state_table(written, cell, state, name).index2.front() * written.header.units.capacitance;
}

// The characterisation's step limits on the input edge and the written output edge
double check_step(const Written& written, const characterise::Cell& cell, const characterise::SideState& state,
                  Transition output_edge, double slew, double load) {
  auto& units = written.header.units;
  auto transition = state_table(written, cell, state, characterise::table_name(characterise::Quantity::slew, output_edge));
  double edge = transition.lookup(slew / units.time, load / units.capacitance) * units.time *
                written.header.thresholds.slew_derate;
  double input_step = characterise::input_step(written.header.thresholds, slew, state.input_rising(output_edge));
  return std::min({characterise::step_cap, input_step, edge / characterise::least_edge_samples});
}

// One input edge of a check run
struct CheckEdge {
  std::string pin;
  std::map<std::string, bool> before;
  bool bit_before = false, bit_after = false;
  bool input_rising = false;
  std::string output;  // empty where no output moves
  bool output_rising = false;
  std::map<std::string, bool> companions;  // other outputs that switch, by direction

  std::map<std::string, bool> after() const {
    auto inputs = before;
    inputs[pin] = input_rising;
    return inputs;
  }
};

CheckEdge arc_edge(const characterise::Cell& cell, const characterise::SideState& state, Transition output_edge) {
  CheckEdge edge;
  edge.pin = state.pin;
  edge.input_rising = state.input_rising(output_edge);
  edge.output = characterise::output_of(cell, state);
  edge.output_rising = output_edge == characterise::rise;
  edge.before = state.start_inputs(cell, output_edge);
  edge.bit_before = state.start_bit(cell, output_edge);
  edge.bit_after = state.end_bit(cell, output_edge);
  if (!state.sequential()) return edge;
  for (auto& output : cell.output_pins()) {
    bool from = cell.output_level(output, edge.before, edge.bit_before);
    bool to = cell.output_level(output, edge.after(), edge.bit_after);
    if (output != edge.output && from != to) edge.companions[output] = to;
  }
  return edge;
}

CheckEdge quiet_edge(const characterise::Cell& cell, const std::string& pin, const characterise::StoredVector& vector) {
  CheckEdge edge;
  edge.pin = pin;
  edge.before = vector.inputs;
  edge.bit_before = vector.bit;
  edge.input_rising = !vector.inputs.at(pin);
  edge.bit_after = characterise::next_bit(cell, vector.inputs, vector.bit, pin, edge.input_rising);
  return edge;
}

// Energy deck steered to the bit before the edge. Where an output's edge is measured,
// only that output is loaded, as in the characterisation's runs.
void load_edge_deck(spice::Session& session, const characterise::Cell& cell, const Written& written,
                    const CheckEdge& edge, double slew, double load) {
  double vdd = written.corner.vdd;
  std::map<std::string, std::string> sources;
  for (auto& [pin, level] : edge.before)
    if (pin != edge.pin) sources[pin] = fmt::format("DC {}", level ? vdd : 0);
  sources[edge.pin] = fmt::format(
      "PWL({})", characterise::pwl_values(written.header.thresholds.edge_points(characterise::ramp_start, slew,
                                                                                 edge.input_rising, vdd)));

  auto netlist = netlist_of(written, cell);
  auto subckt = netlist::read_subckt(netlist, cell.name);
  session.load(characterise::cell_deck(written.decks / "energy.sp", cell, written.corner, subckt, netlist,
                                       {{"load", fmt::format("{:.6e}", load)}}, sources, edge.bit_before,
                                       edge.before));
}

struct Integrated {
  double supply_energy = 0;  // beyond leakage
  double input_charge = 0;   // from the switching pin's source, beyond its settled current
  double output_cross = 0;   // output's delay threshold crossing, where an output moves
};

// One input edge from an operating point, with ngspice's meas doing the integrals over
// the same spans as the product's measurement. The input charge runs to the later of the
// energy window's end and the input edge's end.
Integrated integrated_edge(spice::Session& session, const characterise::Cell& cell, const Written& written,
                           const SettledStates& settled, const CheckEdge& edge, double slew, double load,
                           double window, double step, const std::string& where) {
  auto& thresholds = written.header.thresholds;
  double vdd = written.corner.vdd;
  double input_time = thresholds.edge_time(slew, edge.input_rising);
  double start = characterise::ramp_start;
  double stop = start + input_time + window;
  bool output_rising = edge.output_rising;
  auto& settled_after = settled.at(edge.after(), edge.bit_after);

  load_edge_deck(session, cell, written, edge, slew, load);
  session.command(spice::transient_command(step, stop, step, where));

  auto output = characterise::net_name(edge.output);
  auto measure = [&](const std::string& name, const std::string& text) {
    session.command(fmt::format("meas tran {} {}", name, text));
    return session.vector(name).at(0);
  };
  auto window_end = [&](const std::string& net, bool rising, double& crossing) {
    auto way = rising ? "RISE" : "FALL";
    double low = vdd * (rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100;
    double high = vdd * (rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100;
    double half = vdd * (rising ? thresholds.output_rise : thresholds.output_fall) / 100;
    crossing = measure(net + "_cross", fmt::format("WHEN v({})={:.12e} {}=1", net, half, way));
    double at_low = measure(net + "_lower", fmt::format("WHEN v({})={:.12e} {}=1", net, low, way));
    double at_high = measure(net + "_upper", fmt::format("WHEN v({})={:.12e} {}=1", net, high, way));
    return crossing + characterise::energy_window_edges * std::abs(at_high - at_low);
  };
  double cross = 0;
  double end = window_end(output, output_rising, cross);

  // A flip-flop's other output switches in the same event, and its load is charged too
  double other_loads = 0;
  for (auto& [other, rising] : edge.companions) {
    double other_cross = 0;
    end = std::max(end, window_end(characterise::net_name(other), rising, other_cross));
    if (rising) other_loads += load * vdd * vdd;
  }
  double charge_end = std::max(end, start + input_time);
  if (charge_end > session.vector("time").back())
    throw Error(fmt::format("{}: check run ends before its energy window", cell.name));

  // A source's current flows into its positive node, so what it gives is the negative
  auto source = characterise::source_name(edge.pin);
  double supply = -measure("supply", fmt::format("INTEG i(vdd) from={:.12e} to={:.12e}", start, end));
  double supply_before = -measure("supply_start", fmt::format("FIND i(vdd) AT={:.12e}", start));
  double charge = -measure("charge", fmt::format("INTEG i({}) from={:.12e} to={:.12e}", source, start, charge_end));
  double charge_before = -measure("charge_start", fmt::format("FIND i({}) AT={:.12e}", source, start));
  session.clear();

  Integrated integrated;
  integrated.supply_energy =
      vdd * (supply - supply_before * (cross - start) - settled_after.supply * (end - cross)) - other_loads;
  integrated.input_charge =
      charge - charge_before * (cross - start) - settled_after.sources.at(edge.pin) * (charge_end - cross);
  integrated.output_cross = cross;
  return integrated;
}

// Quiet edge over its input edge and quiet_window
Integrated quiet_integrals(spice::Session& session, const characterise::Cell& cell, const Written& written,
                           const SettledStates& settled, const CheckEdge& edge, double slew, double load,
                           const std::string& where) {
  double vdd = written.corner.vdd;
  auto& thresholds = written.header.thresholds;
  double input_time = thresholds.edge_time(slew, edge.input_rising);
  double step = std::min(characterise::step_cap,
                         characterise::input_step(thresholds, slew, edge.input_rising));
  double start = characterise::ramp_start;
  double end = start + input_time + characterise::quiet_window;
  auto& settled_before = settled.at(edge.before, edge.bit_before);
  auto& settled_after = settled.at(edge.after(), edge.bit_after);

  // The run goes a step past the window's end, so that meas never reads past its last point
  load_edge_deck(session, cell, written, edge, slew, load);
  session.command(spice::transient_command(step, end + step, step, where));
  auto measure = [&](const std::string& name, const std::string& text) {
    session.command(fmt::format("meas tran {} {}", name, text));
    return session.vector(name).at(0);
  };
  auto source = characterise::source_name(edge.pin);
  double supply = -measure("supply", fmt::format("INTEG i(vdd) from={:.12e} to={:.12e}", start, end));
  double charge = -measure("charge", fmt::format("INTEG i({}) from={:.12e} to={:.12e}", source, start, end));
  std::string moved;
  for (auto& pin : cell.output_pins()) {
    auto net = characterise::net_name(pin);
    double level = measure("end_" + net, fmt::format("FIND v({}) AT={:.12e}", net, end));
    double rail = cell.output_level(pin, edge.after(), edge.bit_after) ? vdd : 0;
    if (std::abs(level - rail) > characterise::bit_margin * vdd)
      moved += fmt::format(" {} at {:.4f} V against {:.2f} V;", pin, level, rail);
  }
  session.clear();
  if (!moved.empty())
    throw Error(fmt::format("{}: an output left its rail:{}", where, moved.substr(0, moved.size() - 1)));

  Integrated integrated;
  double window = end - start - input_time;
  integrated.supply_energy = vdd * (supply - settled_before.supply * input_time - settled_after.supply * window);
  integrated.input_charge =
      charge - settled_before.sources.at(edge.pin) * input_time - settled_after.sources.at(edge.pin) * window;
  return integrated;
}

// Written energy of one arc against ngspice's integral, and its load term. Every
// state of a clear or preset arc runs, and the one whose output crosses last gives
// the reference, as the slowest state gives a default arc's energy.
std::vector<Comparison> energy_of_arc(spice::Session& session, const characterise::Cell& cell, const Written& written,
                                      const SettledStates& settled, const WrittenArc& arc) {
  auto& units = written.header.units;
  double vdd = written.corner.vdd;
  auto& state = arc.first();
  auto edges = state.output_edges();
  bool load_term = std::find(edges.begin(), edges.end(), characterise::rise) != edges.end();
  std::array<characterise::Table, 2> power;
  for (auto edge : edges) power[edge] = state_table(written, cell, state, edge == characterise::rise ? "rise_power" : "fall_power");
  auto& first = power[edges.front()];
  double slew = first.index1[first.index1.size() / 2];
  double loads[2] = {first.index2.front(), first.index2[first.index2.size() / 2]};
  double slew_si = slew * units.time;
  auto text = arc.states.size() > 1 ? fmt::format("{} {}", cell.name, arc.key()) : pin_text(cell, state);

  std::vector<Comparison> comparisons;
  double rising_supply[2] = {0, 0};
  double written_rising_supply[2] = {0, 0};
  std::vector<double> state_rising_supply[2];
  size_t slowest_rising[2] = {0, 0};
  for (int which = 0; which < (load_term ? 2 : 1); ++which) {
    double load_si = loads[which] * units.capacitance;
    double load_energy = load_si * vdd * vdd;
    auto windows = written_windows(written, cell, state, slew_si, load_si, Span::energy);

    std::array<double, 2> energy{};
    for (auto edge : edges) {
      if (which > 0 && edge != characterise::rise) continue;
      double step = check_step(written, cell, state, edge, slew_si, load_si);
      double latest = 0;
      for (size_t place = 0; place < arc.states.size(); ++place) {
        auto& one = arc.states[place];
        auto where = fmt::format("energy check {} {} at {}, input {}", cell.name, one.key(),
                                 characterise::point_text(slew_si, load_si), one.input_rising(edge) ? "rising" : "falling");
        if (one.sequential()) where += fmt::format(", output {}", edge == characterise::rise ? "rising" : "falling");
        auto run = integrated_edge(session, cell, written, settled, arc_edge(cell, one, edge), slew_si, load_si,
                                   windows[edge], step, where);
        if (edge == characterise::rise) state_rising_supply[which].push_back(run.supply_energy);
        if (place == 0 || run.output_cross > latest) {
          latest = run.output_cross;
          energy[edge] = run.supply_energy;
          if (edge == characterise::rise) slowest_rising[which] = place;
        }
      }
    }
    if (load_term) {
      rising_supply[which] = energy[characterise::rise];
      written_rising_supply[which] = power[characterise::rise].lookup(slew, loads[which]) * units.energy() + load_energy;
    }
    if (which > 0) continue;

    auto where = characterise::point_text(slew_si, load_si);
    for (auto edge : {characterise::rise, characterise::fall}) {
      if (std::find(edges.begin(), edges.end(), edge) == edges.end()) continue;
      auto name = edge == characterise::rise ? "rise_power" : "fall_power";
      double written_energy = power[edge].lookup(slew, loads[which]) * units.energy();
      double internal = energy[edge] - (edge == characterise::rise ? load_energy : 0);
      comparisons.push_back({fmt::format("energy:{}/{}/{}", cell.name, arc.key(), name),
                             fmt::format("{} {} at {}, J", text, name, where), written_energy, internal,
                             factor_text(energy_factor), within_factor(written_energy, internal, energy_factor)});
    }
  }
  if (!load_term) return comparisons;

  // Where another state is the slowest at the second load, the supply's load term is
  // taken on the state slowest at the first, so that it measures the load alone. The
  // written tables take the slowest state at each load, so their difference is then held
  // to the same difference in our own runs.
  double load_term_energy = (loads[1] - loads[0]) * units.capacitance * vdd * vdd;
  double written_reference = load_term_energy;
  std::string written_bound = factor_text(energy_factor) + " of (C2 - C1)*V^2";
  if (slowest_rising[0] != slowest_rising[1]) {
    written_reference = rising_supply[1] - rising_supply[0];
    written_bound = factor_text(energy_factor) + " of our own runs' difference, the slowest state changing";
    rising_supply[1] = state_rising_supply[1].at(slowest_rising[0]);
    rising_supply[0] = state_rising_supply[0].at(slowest_rising[0]);
  }
  auto between = fmt::format("{:.4g} and {:.4g} pF", loads[0] * units.capacitance * 1e12, loads[1] * units.capacitance * 1e12);
  comparisons.push_back({fmt::format("energy:{}/{}/supply_load_term", cell.name, arc.key()),
                         fmt::format("{} supply energy difference between {}, J", text, between),
                         rising_supply[1] - rising_supply[0], load_term_energy,
                         factor_text(energy_factor) + " of (C2 - C1)*V^2",
                         within_factor(rising_supply[1] - rising_supply[0], load_term_energy, energy_factor)});
  comparisons.push_back({fmt::format("energy:{}/{}/written_load_term", cell.name, arc.key()),
                         fmt::format("{} written energy difference between {}, J", text, between),
                         written_rising_supply[1] - written_rising_supply[0], written_reference, written_bound,
                         within_factor(written_rising_supply[1] - written_rising_supply[0], written_reference,
                                       energy_factor)});
  return comparisons;
}

// Clock pin's own power
std::vector<Comparison> clock_power_check(spice::Session& session, const characterise::Cell& cell,
                                          const Written& written, const SettledStates& settled) {
  auto& units = written.header.units;
  auto& clock = cell.ff->clocked_on;
  double load = least_load(written, cell);

  std::vector<Comparison> comparisons;
  for (auto edge : {characterise::rise, characterise::fall}) {
    auto name = edge == characterise::rise ? "rise_power" : "fall_power";
    auto table = read_pin_power(written.library, cell.name, clock, name);
    size_t middle = table.slew.size() / 2;
    double slew = table.slew[middle] * units.time;

    double energy = 0;
    int count = 0;
    for (auto& vector : characterise::stored_vectors(cell)) {
      if (cell.cleared(vector.inputs) || cell.ff->next_state.evaluate(vector.inputs) != vector.bit) continue;
      if (vector.inputs.at(clock) != (edge == characterise::fall)) continue;
      auto where = fmt::format("clock power check {}, {} {} from {}", cell.name, clock,
                               edge == characterise::rise ? "rising" : "falling", bit_text(cell, vector.inputs, vector.bit));
      energy += quiet_integrals(session, cell, written, settled, quiet_edge(cell, clock, vector), slew, load, where)
                    .supply_energy;
      ++count;
    }
    if (count == 0) throw Error(fmt::format("{}: no {} edge leaves its outputs still", cell.name, clock));
    energy /= count;

    double written_energy = table.values[middle] * units.energy();
    comparisons.push_back({fmt::format("energy:{}/{}/{}", cell.name, clock, name),
                           fmt::format("{} {} own {} at {:.4g} ns, {} edges that move no output, J", cell.name, clock,
                                       name, slew * 1e9, count),
                           written_energy, energy, factor_text(energy_factor),
                           within_factor(written_energy, energy, energy_factor)});
  }
  return comparisons;
}

// Nominal capacitance of every pin, and the written nominal in its range
std::vector<Comparison> sequential_capacitance(spice::Session& session, const characterise::Cell& cell,
                                               const Written& written, const SettledStates& settled, double slew) {
  auto& units = written.header.units;
  double load = least_load(written, cell);
  std::vector<Comparison> comparisons;
  for (auto& pin : cell.inputs)
    for (bool input_rising : {true, false}) {
      auto vector = nominal_state(cell, pin, !input_rising);
      auto where = fmt::format("capacitance check {} pin {} {} from {}", cell.name, pin,
                               input_rising ? "rising" : "falling", bit_text(cell, vector.inputs, vector.bit));
      double charge =
          quiet_integrals(session, cell, written, settled, quiet_edge(cell, pin, vector), slew, load, where).input_charge;
      double simulated = (input_rising ? charge : -charge) / written.corner.vdd;

      std::string name = input_rising ? "rise_capacitance" : "fall_capacitance";
      double nominal = liberty::read_pin_number(written.library, cell.name, pin, name);
      double table = nominal * units.capacitance;
      comparisons.push_back({fmt::format("capacitance:{}/{}/{}", cell.name, pin, name),
                             fmt::format("{} {} {} from {} at {}, F", cell.name, pin, name,
                                         characterise::condition(vector.inputs, cell.inputs),
                                         characterise::point_text(slew, load)),
                             table, simulated, factor_text(capacitance_factor),
                             within_factor(table, simulated, capacitance_factor)});

      auto range = read_capacitance_range(written.library, cell.name, pin, name + "_range");
      comparisons.push_back({fmt::format("capacitance:{}/{}/{}_range", cell.name, pin, name),
                             fmt::format("{} {} written {} against the low end of its range, F", cell.name, pin, name),
                             table, range[0] * units.capacitance,
                             fmt::format("in the written range up to {:.6g}", range[1] * units.capacitance),
                             within_range(nominal, range[0], range[1])});
    }
  return comparisons;
}

// Leakage and output levels of every stored vector
std::vector<Comparison> sequential_leakage(const characterise::Cell& cell, const Written& written,
                                           const SettledStates& settled) {
  double vdd = written.corner.vdd;
  std::vector<Comparison> comparisons;
  for (auto& vector : characterise::stored_vectors(cell)) {
    auto when = characterise::stored_condition(cell, vector);
    auto& state = settled.point(vector.inputs, vector.bit);
    for (auto& pin : cell.output_pins()) {
      double rail = cell.output_level(pin, vector.inputs, vector.bit) ? vdd : 0;
      double level = state.outputs.at(pin);
      comparisons.push_back({fmt::format("leakage:{}/{}/{}", cell.name, when, pin),
                             fmt::format("{}: {} at its operating point, V", bit_text(cell, vector.inputs, vector.bit), pin),
                             level, rail, fmt::format("{:g} % of VDD", 100 * characterise::bit_margin),
                             std::abs(level - rail) <= characterise::bit_margin * vdd});
    }

    // A point that lost its bit gives the leakage of another state, so it fails
    double simulated = state.supply * vdd;
    double table = liberty::read_leakage(written.library, cell.name, when) * written.header.units.leakage_power;
    auto bound = factor_text(leakage_factor) + (state.holds ? "" : ", at a point that lost its bit");
    comparisons.push_back({fmt::format("leakage:{}/{}", cell.name, when),
                           fmt::format("{} leakage when {}, W", cell.name, when), table, simulated, bound,
                           state.holds && within_factor(table, simulated, leakage_factor)});
  }
  return comparisons;
}

}  // namespace

std::string written_when(const characterise::Cell& cell, const characterise::SideState& state) {
  if (state.sequential()) return "";
  return characterise::side_states(cell, state.pin).size() > 1 ? state.when() : "";
}

std::string WrittenArc::key() const {
  auto& state = first();
  return state.sequential() ? state.pin + "->" + state.output : state.key();
}

std::vector<WrittenArc> written_arcs(const characterise::Cell& cell, const Written& written) {
  std::vector<WrittenArc> arcs;
  for (auto& pin : cell.inputs) {
    if (!cell.sequential()) {
      arcs.push_back({{slowest_state(cell, written, pin)}});
      continue;
    }
    for (auto& state : characterise::side_states(cell, pin)) {
      auto same = std::find_if(arcs.begin(), arcs.end(), [&](const WrittenArc& arc) {
        return arc.first().pin == state.pin && arc.first().output == state.output && arc.first().type == state.type;
      });
      if (same == arcs.end())
        arcs.push_back({{state}});
      else
        same->states.push_back(state);
    }
  }
  return arcs;
}

characterise::Point default_point(const std::vector<characterise::Point>& points) {
  if (points.empty()) throw Error("a default arc needs at least one side state");
  std::vector<const characterise::Point*> listed;
  for (auto& point : points) listed.push_back(&point);
  characterise::Point combined;
  for (auto edge : {characterise::rise, characterise::fall}) {
    auto& slowest = *listed[characterise::slowest(listed, edge)];
    combined.delay[edge] = slowest.delay[edge];
    combined.energy[edge] = slowest.energy[edge];
    combined.slew[edge] = slowest.slew[edge];
    for (auto* point : listed) combined.slew[edge] = std::max(combined.slew[edge], point->slew[edge]);
  }
  return combined;
}

size_t slowest_of(const std::vector<std::array<double, 2>>& delays) {
  if (delays.empty()) throw Error("no side state to choose the slowest from");
  size_t best = 0;
  for (size_t i = 1; i < delays.size(); ++i)
    if (std::max(delays[i][0], delays[i][1]) > std::max(delays[best][0], delays[best][1])) best = i;
  return best;
}

characterise::SideState slowest_state(const characterise::Cell& cell, const Written& written, const std::string& pin) {
  auto states = characterise::side_states(cell, pin);
  std::vector<std::array<double, 2>> delays;
  for (auto& state : states) {
    std::array<double, 2> centre{};
    for (auto edge : {characterise::rise, characterise::fall}) {
      auto table = state_table(written, cell, state, characterise::table_name(characterise::Quantity::delay, edge));
      centre[edge] = table.values.at(table.index1.size() / 2).at(table.index2.size() / 2);
    }
    delays.push_back(centre);
  }
  return states[slowest_of(delays)];
}

namespace {

std::array<double, 2> own_windows(const Written& written, const characterise::Cell& cell,
                                  const characterise::SideState& state, double slew, double load, Span span) {
  auto& units = written.header.units;
  auto& thresholds = written.header.thresholds;
  double x1 = slew / units.time, x2 = load / units.capacitance;
  std::array<double, 2> windows{};
  for (auto edge : state.output_edges()) {
    double delay = state_table(written, cell, state, characterise::table_name(characterise::Quantity::delay, edge))
                       .lookup(x1, x2) * units.time;
    double transition = state_table(written, cell, state, characterise::table_name(characterise::Quantity::slew, edge))
                            .lookup(x1, x2) * units.time;
    double output_edge = transition * thresholds.slew_derate;
    double lead = thresholds.edge_after_threshold(slew, state.input_rising(edge));
    windows[edge] = span == Span::energy ? characterise::expected_window(delay, output_edge, lead)
                                         : characterise::timing_window(delay, output_edge, lead);
  }
  return windows;
}

}  // namespace

std::array<double, 2> written_windows(const Written& written, const characterise::Cell& cell,
                                      const characterise::SideState& state, double slew, double load, Span span) {
  auto windows = own_windows(written, cell, state, slew, load, span);
  if (span != Span::energy || !state.sequential()) return windows;

  // A flip-flop's other output switches in the same event, and the energy window covers it
  for (auto& other : characterise::side_states(cell, state.pin)) {
    if (other.output == state.output || other.others != state.others) continue;
    auto other_windows = own_windows(written, cell, other, slew, load, span);
    for (auto edge : state.output_edges())
      for (auto other_edge : other.output_edges())
        if (other.start_inputs(cell, other_edge) == state.start_inputs(cell, edge) &&
            other.start_bit(cell, other_edge) == state.start_bit(cell, edge))
          windows[edge] = std::max(windows[edge], other_windows[other_edge]);
  }
  return windows;
}

bool within_percent(double value, double reference, double percent) {
  return std::abs(value - reference) <= percent / 100.0 * std::abs(reference);
}

// Same sign, and neither more than `factor` times the other
bool within_factor(double value, double reference, double factor) {
  if (!(value * reference > 0)) return false;
  double ratio = value / reference;
  return ratio <= factor && ratio >= 1.0 / factor;
}

bool within_range(double value, double low, double high) { return value >= low && value <= high; }

SettledStates::SettledStates(spice::Session& session, const characterise::Cell& cell, const Written& written)
    : cell_(cell) {
  auto netlist = netlist_of(written, cell);
  auto subckt = netlist::read_subckt(netlist, cell.name);
  double vdd = written.corner.vdd;
  std::map<std::string, std::string> sources;
  for (auto& pin : cell.inputs) sources[pin] = "DC 0";
  auto operating_point = [&](const std::map<std::string, bool>& inputs) {
    for (auto& [pin, level] : inputs)
      session.command(fmt::format("alter {} dc = {:.6e}", characterise::source_name(pin), level ? vdd : 0.0));
    session.command("op");
    Settled settled;
    settled.supply = -session.vector(characterise::branch("vdd")).at(0);
    for (auto& pin : cell.inputs)
      settled.sources[pin] = -session.vector(characterise::branch(characterise::source_name(pin))).at(0);
    return settled;
  };

  if (!cell.sequential()) {
    session.load(characterise::cell_deck(written.decks / "leakage.sp", cell, written.corner, subckt, netlist, {}, sources));
    for (auto& inputs : characterise::input_vectors(cell.inputs)) {
      states_[characterise::condition(inputs, cell.inputs)] = operating_point(inputs);
      session.command("destroy all");
    }
    session.clear();
    return;
  }

  // One load of the deck for each vector, whose .nodeset steers its operating point
  for (auto& vector : characterise::stored_vectors(cell)) {
    session.load(characterise::cell_deck(written.decks / "leakage.sp", cell, written.corner, subckt, netlist, {},
                                         sources, vector.bit, vector.inputs));
    auto settled = operating_point(vector.inputs);
    for (auto& pin : cell.output_pins()) {
      double level = session.vector(characterise::net_name(pin)).at(0);
      double rail = cell.output_level(pin, vector.inputs, vector.bit) ? vdd : 0;
      settled.outputs[pin] = level;
      settled.holds = settled.holds && std::abs(level - rail) <= characterise::bit_margin * vdd;
    }
    states_[characterise::stored_condition(cell, vector)] = settled;
    session.command("destroy all");
    session.clear();
  }
}

const Settled& SettledStates::point(const std::map<std::string, bool>& inputs, bool bit) const {
  auto key = cell_.sequential() ? characterise::stored_condition(cell_, {inputs, bit})
                                : characterise::condition(inputs, cell_.inputs);
  auto found = states_.find(key);
  if (found == states_.end()) throw Error(fmt::format("{}: no operating point for {}", cell_.name, key));
  return found->second;
}

const Settled& SettledStates::at(const std::map<std::string, bool>& inputs, bool bit) const {
  auto& settled = point(inputs, bit);
  if (!settled.holds)
    throw Error(fmt::format("{}: the operating point does not hold the bit", bit_text(cell_, inputs, bit)));
  return settled;
}

SlewTable read_pin_power(const liberty::Group& library, const std::string& cell, const std::string& pin,
                         const std::string& table) {
  auto where = fmt::format("{} pin {} own {}", cell, pin, table);
  const liberty::Group* found = nullptr;
  for (auto* group : pin_group(library, cell, pin).children("internal_power")) {
    if (group->attribute("related_pin") || group->attribute("when")) continue;
    for (auto& child : group->groups)
      if (child.type == table) {
        if (found) throw Error(fmt::format("{}: more than one table", where));
        found = &child;
      }
  }
  if (!found) throw Error(fmt::format("{}: no such table", where));

  auto* index = found->complex_attribute("index_1");
  auto* values = found->complex_attribute("values");
  if (!index || !values || index->size() != 1 || values->size() != 1 || found->complex_attribute("index_2"))
    throw Error(fmt::format("{}: not one index_1 and one row of values", where));
  SlewTable slew_table{liberty::numbers((*index)[0]), liberty::numbers((*values)[0])};
  if (slew_table.slew.empty() || slew_table.slew.size() != slew_table.values.size())
    throw Error(fmt::format("{}: {} slews against {} values", where, slew_table.slew.size(), slew_table.values.size()));
  for (size_t i = 1; i < slew_table.slew.size(); ++i)
    if (!(slew_table.slew[i] > slew_table.slew[i - 1])) throw Error(fmt::format("{}: index_1 does not rise", where));
  return slew_table;
}

std::array<double, 2> read_capacitance_range(const liberty::Group& library, const std::string& cell,
                                             const std::string& pin, const std::string& name) {
  auto* range = pin_group(library, cell, pin).complex_attribute(name);
  if (!range) throw Error(fmt::format("{} pin {}: no {}", cell, pin, name));
  std::vector<double> ends;
  for (auto& part : *range)
    for (double value : liberty::numbers(part)) ends.push_back(value);
  if (ends.size() != 2 || !(ends[0] <= ends[1]))
    throw Error(fmt::format("{} pin {}: {} is not a low and a high end", cell, pin, name));
  return {ends[0], ends[1]};
}

characterise::StoredVector nominal_state(const characterise::Cell& cell, const std::string& pin, bool level) {
  if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
    throw Error(fmt::format("{}: {} is not one of its inputs", cell.name, pin));
  std::vector<characterise::StoredVector> found;
  for (auto& vector : characterise::stored_vectors(cell)) {
    if (vector.bit || vector.inputs.at(pin) != level) continue;
    bool nominal = true;
    for (auto& [input, value] : vector.inputs) {
      if (input == pin) continue;
      auto low = vector.inputs;
      low[input] = false;
      nominal = nominal && value == cell.cleared(low);
    }
    if (nominal) found.push_back(vector);
  }
  if (found.size() != 1)
    throw Error(fmt::format("{} pin {} at {}: {} nominal states, not one", cell.name, pin, level ? 1 : 0, found.size()));
  return found.front();
}

double time_step_reference(double edge) { return std::min(step_check_step, edge / step_check_samples); }

std::vector<Comparison> time_step_check(spice::Session& session, const characterise::Cell& cell, const Written& written) {
  auto& units = written.header.units;
  auto arcs = written_arcs(cell, written);
  characterise::Testbench testbench(session, cell, written.corner, written.header.thresholds, netlist_of(written, cell),
                                    written.decks);

  std::vector<Comparison> comparisons;
  for (auto& arc : arcs) {
    auto& state = arc.first();
    auto edges = state.output_edges();
    auto text = arc.states.size() > 1 ? fmt::format("{} {}", cell.name, arc.key()) : pin_text(cell, state);
    auto delay = state_table(written, cell, state, characterise::table_name(characterise::Quantity::delay, edges.front()));
    for (double slew : {delay.index1.front(), delay.index1.back()})
      for (double load : {delay.index2.front(), delay.index2.back()}) {
        double slew_si = slew * units.time, load_si = load * units.capacitance;
        auto windows = written_windows(written, cell, state, slew_si, load_si, Span::timing);
        double edge = 0;
        for (auto output : edges) {
          auto name = characterise::table_name(characterise::Quantity::slew, output);
          double written_edge = state_table(written, cell, state, name).lookup(slew, load) * units.time;
          edge = output == edges.front() ? written_edge : std::min(edge, written_edge);
        }
        double step = time_step_reference(edge);
        std::vector<characterise::Point> points;
        for (auto& one : arc.states) points.push_back(testbench.timing_at_step(one, slew_si, load_si, windows, step));
        auto point = default_point(points);
        for (auto quantity : {characterise::Quantity::delay, characterise::Quantity::slew})
          for (auto output : {characterise::rise, characterise::fall}) {
            if (std::find(edges.begin(), edges.end(), output) == edges.end()) continue;
            auto name = characterise::table_name(quantity, output);
            double table = state_table(written, cell, state, name).lookup(slew, load);
            double simulated = characterise::value_of(point, quantity, output) / units.time;
            comparisons.push_back({fmt::format("time_step:{}/{}/{}/{:g}/{:g}", cell.name, arc.key(), name, slew, load),
                                   fmt::format("{} {} at {}", text, name, characterise::point_text(slew_si, load_si)),
                                   table, simulated, fmt::format("{:g} % of a run at a {:.3g} ps step", step_check_percent, step * 1e12),
                                   within_percent(table, simulated, step_check_percent)});
          }
      }
  }
  clear_circuits(session, cell);
  return comparisons;
}

std::vector<Comparison> energy_check(spice::Session& session, const characterise::Cell& cell, const Written& written,
                                     const SettledStates& settled) {
  std::vector<Comparison> comparisons;
  for (auto& arc : written_arcs(cell, written)) {
    auto arc_comparisons = energy_of_arc(session, cell, written, settled, arc);
    comparisons.insert(comparisons.end(), arc_comparisons.begin(), arc_comparisons.end());
  }
  if (cell.sequential()) {
    auto clock = clock_power_check(session, cell, written, settled);
    comparisons.insert(comparisons.end(), clock.begin(), clock.end());
  }
  return comparisons;
}

std::vector<Comparison> capacitance_check(spice::Session& session, const characterise::Cell& cell,
                                          const Written& written, const SettledStates& settled, double slew) {
  if (cell.sequential()) return sequential_capacitance(session, cell, written, settled, slew);
  auto& units = written.header.units;
  double vdd = written.corner.vdd;
  std::vector<Comparison> comparisons;
  for (auto& pin : cell.inputs) {
    auto states = characterise::side_states(cell, pin);
    auto held = characterise::held_states(cell, pin);
    auto delay = liberty::read_table(written.library, cell.name, cell.output, pin, "cell_rise");
    double load = delay.index2.front() * units.capacitance;

    // Mean over every state of the other inputs, as the product takes it
    for (bool input_rising : {true, false}) {
      double sum = 0;
      for (auto& state : states) {
        auto output = input_rising == state.positive ? characterise::rise : characterise::fall;
        auto windows = written_windows(written, cell, state, slew, load, Span::energy);
        double step = check_step(written, cell, state, output, slew, load);
        auto where = fmt::format("capacitance check {} {} at {}, input {}", cell.name, state.key(),
                                 characterise::point_text(slew, load), input_rising ? "rising" : "falling");
        double charge = integrated_edge(session, cell, written, settled, arc_edge(cell, state, output), slew, load,
                                        windows[output], step, where)
                            .input_charge;
        sum += (input_rising ? charge : -charge) / vdd;
      }
      for (auto before : held) {
        before[pin] = !input_rising;
        auto where = fmt::format("capacitance check {} pin {} {} from {}", cell.name, pin,
                                 input_rising ? "rising" : "falling", characterise::condition(before, cell.inputs));
        double charge =
            quiet_integrals(session, cell, written, settled, quiet_edge(cell, pin, {before, false}), slew, load, where)
                .input_charge;
        sum += (input_rising ? charge : -charge) / vdd;
      }
      double simulated = sum / static_cast<double>(states.size() + held.size());

      auto name = input_rising ? "rise_capacitance" : "fall_capacitance";
      double table = liberty::read_pin_number(written.library, cell.name, pin, name) * units.capacitance;
      comparisons.push_back({fmt::format("capacitance:{}/{}/{}", cell.name, pin, name),
                             fmt::format("{} {} {} at {}, mean of {} states, F", cell.name, pin, name,
                                         characterise::point_text(slew, load), states.size() + held.size()),
                             table, simulated, factor_text(capacitance_factor),
                             within_factor(table, simulated, capacitance_factor)});
    }
  }
  return comparisons;
}

std::vector<Comparison> leakage_check(const characterise::Cell& cell, const Written& written,
                                      const SettledStates& settled) {
  if (cell.sequential()) return sequential_leakage(cell, written, settled);
  std::vector<Comparison> comparisons;
  for (auto& inputs : characterise::input_vectors(cell.inputs)) {
    double simulated = settled.at(inputs).supply * written.corner.vdd;
    auto when = characterise::condition(inputs, cell.inputs);
    double table = liberty::read_leakage(written.library, cell.name, when) * written.header.units.leakage_power;
    comparisons.push_back({fmt::format("leakage:{}/{}", cell.name, when),
                           fmt::format("{} leakage when {}, W", cell.name, when), table, simulated, factor_text(leakage_factor),
                           within_factor(table, simulated, leakage_factor)});
  }
  return comparisons;
}

std::vector<std::string> unchecked(const characterise::Cell& cell) {
  std::vector<std::string> lines;
  if (!cell.sequential()) return lines;
  for (auto& pin : cell.inputs) {
    auto states = characterise::side_states(cell, pin);
    if (states.empty())
      lines.push_back(fmt::format("{} {}: no arc from {} is written, so no time-step or energy comparison covers it",
                                  cell.name, pin, pin));
    std::set<std::string> told;
    for (auto& state : states) {
      auto edges = state.output_edges();
      auto arc = state.pin + "->" + state.output;
      if (std::find(edges.begin(), edges.end(), characterise::rise) != edges.end() || !told.insert(arc).second) continue;
      lines.push_back(fmt::format("{} {}: its output only falls, so the energy check has no load term to compare",
                                  cell.name, arc));
    }
  }
  return lines;
}

std::vector<Comparison> sense_check(spice::Session& session, const characterise::Cell& cell,
                                    const characterise::Corner& corner, const characterise::Thresholds& thresholds,
                                    const std::filesystem::path& fresh, const std::filesystem::path& aged,
                                    const std::filesystem::path& decks, double slew, double load) {
  std::vector<Comparison> comparisons;

  // An NMOS gate must sit below its net and a PMOS gate above it. A source wired the
  // other way round with a negative value puts the gate on the same side, so only the
  // gate's place is judged, and not the sign of the value written.
  auto subckt = netlist::read_subckt(aged, cell.name);
  for (auto& source : subckt.sources) {
    const netlist::Transistor* device = nullptr;
    for (auto& transistor : subckt.transistors)
      if ("VBTI_" + transistor.name == source.name) device = &transistor;
    bool pass = false;
    double gate_above_net = 0;
    if (device) {
      auto& node = device->gate;
      bool wired = source.positive == node ? source.negative + "_bti_" + device->name == node
                                           : source.negative == node && source.positive + "_bti_" + device->name == node;
      gate_above_net = source.positive == node ? source.volts : -source.volts;
      pass = wired && (device->channel == bti::Channel::pmos ? gate_above_net > 0 : gate_above_net < 0);
    }
    comparisons.push_back({fmt::format("sense:{}/{}", cell.name, source.name),
                           fmt::format("{} {} gate above its net, V", cell.name, source.name), gate_above_net, 0,
                           device && device->channel == bti::Channel::pmos ? "above" : "below", pass});
  }
  if (subckt.sources.empty())
    comparisons.push_back({fmt::format("sense:{}/sources", cell.name),
                           fmt::format("{} aged netlist has a gate-series source", cell.name), 0, 0, "present", false});

  // Aged delays above fresh ones. A clock arc's input always rises, so its two output
  // edges run one by one at a fixed step.
  auto state = first_state(cell);
  std::array<double, 2> delays[2] = {};
  std::filesystem::path netlists[2] = {fresh, aged};
  for (int which = 0; which < 2; ++which) {
    characterise::Testbench testbench(session, cell, corner, thresholds, netlists[which], decks);
    if (!state.sequential()) {
      auto point = testbench.arc(state, slew, load, {sense_window, sense_window});
      delays[which] = {point.delay[characterise::rise], point.delay[characterise::fall]};
    } else {
      for (auto edge : state.output_edges())
        delays[which][edge] =
            testbench.output_edge_at_step(state, edge, slew, load, sense_window, step_check_step).delay;
    }
    clear_circuits(session, cell);
  }
  for (auto edge : state.output_edges()) {
    auto name = characterise::table_name(characterise::Quantity::delay, edge);
    auto key = state.sequential() ? fmt::format("sense:{}/{}/{}", cell.name, state.key(), name)
                                  : fmt::format("sense:{}/{}", cell.name, name);
    auto text = state.sequential() ? fmt::format("{} {}", cell.name, state.key()) : cell.name;
    comparisons.push_back({key, fmt::format("{} aged {} at {}, s", text, name, characterise::point_text(slew, load)),
                           delays[1][edge], delays[0][edge], "above fresh", delays[1][edge] > delays[0][edge]});
  }
  return comparisons;
}

Verdict judge(const std::vector<Comparison>& comparisons, const std::vector<std::string>& listed) {
  Verdict verdict;
  std::set<std::string> failing;
  for (auto& comparison : comparisons) {
    bool known = std::find(listed.begin(), listed.end(), comparison.key) != listed.end();
    const char* word = comparison.pass ? "pass" : known ? "miss" : "FAIL";
    if (!comparison.pass) (known ? verdict.missed : verdict.failed) += 1;
    if (!comparison.pass) failing.insert(comparison.key);
    verdict.text += fmt::format("{:4}  {}: {:.6g} against {:.6g} ({})\n", word, comparison.item, comparison.value,
                                comparison.reference, comparison.bound);
  }
  for (auto& key : listed)
    if (!failing.count(key)) verdict.stale.push_back(key);
  return verdict;
}

std::vector<std::string> listed_misses(const std::string& pending, const std::string& state) {
  std::vector<std::string> keys;
  auto prefix = fmt::format("check:{}:", state);
  for (auto& line : split(pending, '\n')) {
    auto words = split_words(line);
    if (words.empty() || !starts_with(words[0], prefix)) continue;
    if (starts_with(words[0], prefix + "playback:"))
      throw Error(fmt::format("pending row {} excuses a derate playback point, and an accuracy check cannot stand "
                              "on the list",
                              words[0]));
    if (words.size() < 2) throw Error(fmt::format("pending row {} has no reason", words[0]));
    keys.push_back(words[0].substr(prefix.size()));
  }
  return keys;
}

}  // namespace snaq::checks
