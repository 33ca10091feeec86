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

std::string factor_text(double factor) { return fmt::format("factor {:g}", factor); }

// The cell's first arc: its first pin in its first side state
characterise::SideState first_state(const characterise::Cell& cell) {
  return characterise::side_states(cell, cell.inputs.front()).front();
}

std::string pin_text(const characterise::Cell& cell, const characterise::SideState& state) {
  auto when = written_when(cell, state);
  return when.empty() ? fmt::format("{} {}", cell.name, state.pin) : fmt::format("{} {} when {}", cell.name, state.pin, when);
}

std::filesystem::path netlist_of(const Written& written, const characterise::Cell& cell) {
  return written.netlists / (cell.name + ".sp");
}

// A written table of the state's own timing group
characterise::Table state_table(const Written& written, const characterise::Cell& cell,
                                const characterise::SideState& state, const std::string& table) {
  return liberty::read_table(written.library, cell.name, cell.output, state.pin, table, written_when(cell, state));
}

// The characterisation's step limits on the input ramp and the written output edge
double check_step(const Written& written, const characterise::Cell& cell, const characterise::SideState& state,
                  bool input_rising, double slew, double load) {
  auto& units = written.header.units;
  auto output = input_rising == state.positive ? characterise::rise : characterise::fall;
  auto transition = state_table(written, cell, state, characterise::table_name(characterise::Quantity::slew, output));
  double edge = transition.lookup(slew / units.time, load / units.capacitance) * units.time *
                written.header.thresholds.slew_derate;
  double ramp = written.header.thresholds.full_ramp(slew, input_rising);
  return std::min({characterise::step_cap, ramp / characterise::ramp_steps, edge / characterise::least_edge_samples});
}

struct Integrated {
  double supply_energy = 0;  // beyond leakage
  double input_charge = 0;   // from the switching pin's source, beyond its settled current
};

// One input edge from an operating point, with ngspice's meas doing the integrals over
// the same spans as the product's measurement. The input charge runs to the later of the
// energy window's end and the ramp's end.
Integrated integrated_edge(spice::Session& session, const characterise::Cell& cell, const Written& written,
                           const SettledStates& settled, const characterise::SideState& state, bool input_rising,
                           double slew, double load, double window, double step) {
  auto& corner = written.corner;
  auto& thresholds = written.header.thresholds;
  double vdd = corner.vdd;
  double ramp = thresholds.full_ramp(slew, input_rising);
  double start = characterise::ramp_start;
  double stop = start + ramp + window;
  double from = input_rising ? 0 : vdd;
  bool output_rising = input_rising == state.positive;

  auto after = state.others;
  after[state.pin] = input_rising;
  auto& settled_after = settled.at(after);

  std::map<std::string, std::string> sources;
  for (auto& [pin, level] : state.others) sources[pin] = fmt::format("DC {}", level ? vdd : 0);
  sources[state.pin] =
      fmt::format("PULSE({} {} {:.6e} {:.6e} {:.6e} {:.6e} {:.6e})", from, vdd - from, start, ramp, ramp, 2 * stop, 4 * stop);

  auto netlist = netlist_of(written, cell);
  auto subckt = netlist::read_subckt(netlist, cell.name);
  session.load(characterise::cell_deck(written.decks / "energy.sp", cell, corner, subckt, netlist,
                                       {{"load", fmt::format("{:.6e}", load)}}, sources));
  session.command(spice::transient_command(
      step, stop, step,
      fmt::format("energy check {} {} at {}, input {}", cell.name, state.key(), characterise::point_text(slew, load),
                  input_rising ? "rising" : "falling")));

  auto output = characterise::net_name(cell.output);
  auto direction = output_rising ? "RISE" : "FALL";
  double lower = vdd * (output_rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100;
  double upper = vdd * (output_rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100;
  double middle = vdd * (output_rising ? thresholds.output_rise : thresholds.output_fall) / 100;
  auto measure = [&](const std::string& name, const std::string& text) {
    session.command(fmt::format("meas tran {} {}", name, text));
    return session.vector(name).at(0);
  };
  double cross = measure("output_cross", fmt::format("WHEN v({})={:.12e} {}=1", output, middle, direction));
  double at_lower = measure("output_lower", fmt::format("WHEN v({})={:.12e} {}=1", output, lower, direction));
  double at_upper = measure("output_upper", fmt::format("WHEN v({})={:.12e} {}=1", output, upper, direction));
  double end = cross + characterise::energy_window_edges * std::abs(at_upper - at_lower);
  double charge_end = std::max(end, start + ramp);
  if (charge_end > session.vector("time").back())
    throw Error(fmt::format("{}: check run ends before its energy window", cell.name));

  // A source's current flows into its positive node, so what it gives is the negative
  auto source = characterise::source_name(state.pin);
  double supply = -measure("supply", fmt::format("INTEG i(vdd) from={:.12e} to={:.12e}", start, end));
  double supply_before = -measure("supply_start", fmt::format("FIND i(vdd) AT={:.12e}", start));
  double charge = -measure("charge", fmt::format("INTEG i({}) from={:.12e} to={:.12e}", source, start, charge_end));
  double charge_before = -measure("charge_start", fmt::format("FIND i({}) AT={:.12e}", source, start));
  session.clear();

  Integrated integrated;
  integrated.supply_energy = vdd * (supply - supply_before * (cross - start) - settled_after.supply * (end - cross));
  integrated.input_charge =
      charge - charge_before * (cross - start) - settled_after.sources.at(state.pin) * (charge_end - cross);
  return integrated;
}

// Written energy of one state at the least load against ngspice's integral, and the
// supply energy at two loads against (C2 - C1)*V^2
std::vector<Comparison> energy_of_state(spice::Session& session, const characterise::Cell& cell, const Written& written,
                                        const SettledStates& settled, const characterise::SideState& state) {
  auto& units = written.header.units;
  double vdd = written.corner.vdd;
  auto rise_power = state_table(written, cell, state, "rise_power");
  auto fall_power = state_table(written, cell, state, "fall_power");
  double slew = rise_power.index1[rise_power.index1.size() / 2];
  double loads[2] = {rise_power.index2.front(), rise_power.index2[rise_power.index2.size() / 2]};
  double slew_si = slew * units.time;

  std::vector<Comparison> comparisons;
  double rising_supply[2] = {0, 0};
  double written_rising_supply[2] = {0, 0};
  for (int which = 0; which < 2; ++which) {
    double load_si = loads[which] * units.capacitance;
    double load_energy = load_si * vdd * vdd;
    auto windows = written_windows(written, cell, state, slew_si, load_si, Span::energy);

    double energy[2] = {0, 0};
    for (bool input_rising : {true, false}) {
      auto output = input_rising == state.positive ? characterise::rise : characterise::fall;
      double step = check_step(written, cell, state, input_rising, slew_si, load_si);
      energy[output] =
          integrated_edge(session, cell, written, settled, state, input_rising, slew_si, load_si, windows[output], step)
              .supply_energy;
    }
    rising_supply[which] = energy[characterise::rise];
    written_rising_supply[which] = rise_power.lookup(slew, loads[which]) * units.energy() + load_energy;
    if (which > 0) continue;

    double written_rise = rise_power.lookup(slew, loads[which]) * units.energy();
    double written_fall = fall_power.lookup(slew, loads[which]) * units.energy();
    double internal_rise = energy[characterise::rise] - load_energy;
    double internal_fall = energy[characterise::fall];
    auto where = characterise::point_text(slew_si, load_si);
    comparisons.push_back({fmt::format("energy:{}/{}/rise_power", cell.name, state.key()),
                           fmt::format("{} rise_power at {}, J", pin_text(cell, state), where), written_rise,
                           internal_rise, factor_text(energy_factor), within_factor(written_rise, internal_rise, energy_factor)});
    comparisons.push_back({fmt::format("energy:{}/{}/fall_power", cell.name, state.key()),
                           fmt::format("{} fall_power at {}, J", pin_text(cell, state), where), written_fall,
                           internal_fall, factor_text(energy_factor), within_factor(written_fall, internal_fall, energy_factor)});
  }

  double load_term = (loads[1] - loads[0]) * units.capacitance * vdd * vdd;
  auto between = fmt::format("{:.4g} and {:.4g} pF", loads[0] * units.capacitance * 1e12, loads[1] * units.capacitance * 1e12);
  comparisons.push_back({fmt::format("energy:{}/{}/supply_load_term", cell.name, state.key()),
                         fmt::format("{} supply energy difference between {}, J", pin_text(cell, state), between),
                         rising_supply[1] - rising_supply[0], load_term, factor_text(energy_factor) + " of (C2 - C1)*V^2",
                         within_factor(rising_supply[1] - rising_supply[0], load_term, energy_factor)});
  comparisons.push_back({fmt::format("energy:{}/{}/written_load_term", cell.name, state.key()),
                         fmt::format("{} written energy difference between {}, J", pin_text(cell, state), between),
                         written_rising_supply[1] - written_rising_supply[0], load_term,
                         factor_text(energy_factor) + " of (C2 - C1)*V^2",
                         within_factor(written_rising_supply[1] - written_rising_supply[0], load_term, energy_factor)});
  return comparisons;
}

}  // namespace

std::string written_when(const characterise::Cell& cell, const characterise::SideState& state) {
  return characterise::side_states(cell, state.pin).size() > 1 ? state.when() : "";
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

std::array<double, 2> written_windows(const Written& written, const characterise::Cell& cell,
                                      const characterise::SideState& state, double slew, double load, Span span) {
  auto& units = written.header.units;
  auto& thresholds = written.header.thresholds;
  double x1 = slew / units.time, x2 = load / units.capacitance;
  std::array<double, 2> windows{};
  for (auto edge : {characterise::rise, characterise::fall}) {
    double delay = state_table(written, cell, state, characterise::table_name(characterise::Quantity::delay, edge))
                       .lookup(x1, x2) * units.time;
    double transition = state_table(written, cell, state, characterise::table_name(characterise::Quantity::slew, edge))
                            .lookup(x1, x2) * units.time;
    double output_edge = transition * thresholds.slew_derate;
    double lead = thresholds.ramp_after_threshold(slew, (edge == characterise::rise) == state.positive);
    windows[edge] = span == Span::energy ? characterise::expected_window(delay, output_edge, lead)
                                         : characterise::timing_window(delay, output_edge, lead);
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

SettledStates::SettledStates(spice::Session& session, const characterise::Cell& cell, const Written& written)
    : cell_(cell) {
  auto netlist = netlist_of(written, cell);
  auto subckt = netlist::read_subckt(netlist, cell.name);
  std::map<std::string, std::string> sources;
  for (auto& pin : cell.inputs) sources[pin] = "DC 0";
  session.load(characterise::cell_deck(written.decks / "leakage.sp", cell, written.corner, subckt, netlist, {}, sources));

  for (auto& inputs : characterise::input_vectors(cell.inputs)) {
    for (auto& [pin, level] : inputs)
      session.command(fmt::format("alter {} dc = {:.6e}", characterise::source_name(pin), level ? written.corner.vdd : 0.0));
    session.command("op");
    Settled settled;
    settled.supply = -session.vector(characterise::branch("vdd")).at(0);
    for (auto& pin : cell.inputs)
      settled.sources[pin] = -session.vector(characterise::branch(characterise::source_name(pin))).at(0);
    states_[characterise::condition(inputs, cell.inputs)] = settled;
    session.command("destroy all");
  }
  session.clear();
}

const Settled& SettledStates::at(const std::map<std::string, bool>& inputs) const {
  auto found = states_.find(characterise::condition(inputs, cell_.inputs));
  if (found == states_.end())
    throw Error(fmt::format("{}: no operating point for {}", cell_.name, characterise::condition(inputs, cell_.inputs)));
  return found->second;
}

double time_step_reference(double edge) { return std::min(step_check_step, edge / step_check_samples); }

std::vector<Comparison> time_step_check(spice::Session& session, const characterise::Cell& cell, const Written& written) {
  auto& units = written.header.units;
  characterise::Testbench testbench(session, cell, written.corner, written.header.thresholds, netlist_of(written, cell),
                            written.decks);

  std::vector<Comparison> comparisons;
  for (auto& pin : cell.inputs) {
    auto state = slowest_state(cell, written, pin);
    auto delay = state_table(written, cell, state, "cell_rise");
    for (double slew : {delay.index1.front(), delay.index1.back()})
      for (double load : {delay.index2.front(), delay.index2.back()}) {
        double slew_si = slew * units.time, load_si = load * units.capacitance;
        auto windows = written_windows(written, cell, state, slew_si, load_si, Span::timing);
        double edge = std::min(state_table(written, cell, state, "rise_transition").lookup(slew, load),
                               state_table(written, cell, state, "fall_transition").lookup(slew, load)) *
                      units.time;
        double step = time_step_reference(edge);
        auto point = testbench.timing_at_step(state, slew_si, load_si, windows, step);
        for (auto quantity : {characterise::Quantity::delay, characterise::Quantity::slew})
          for (auto edge : {characterise::rise, characterise::fall}) {
            auto name = characterise::table_name(quantity, edge);
            double table = state_table(written, cell, state, name).lookup(slew, load);
            double simulated = characterise::value_of(point, quantity, edge) / units.time;
            comparisons.push_back({fmt::format("time_step:{}/{}/{}/{:g}/{:g}", cell.name, state.key(), name, slew, load),
                                   fmt::format("{} {} at {}", pin_text(cell, state), name, characterise::point_text(slew_si, load_si)),
                                   table, simulated, fmt::format("{:g} % of a run at a {:.3g} ps step", step_check_percent, step * 1e12),
                                   within_percent(table, simulated, step_check_percent)});
          }
      }
  }
  session.clear();
  return comparisons;
}

std::vector<Comparison> energy_check(spice::Session& session, const characterise::Cell& cell, const Written& written,
                                     const SettledStates& settled) {
  std::vector<Comparison> comparisons;
  for (auto& pin : cell.inputs) {
    auto pin_comparisons = energy_of_state(session, cell, written, settled, slowest_state(cell, written, pin));
    comparisons.insert(comparisons.end(), pin_comparisons.begin(), pin_comparisons.end());
  }
  return comparisons;
}

std::vector<Comparison> capacitance_check(spice::Session& session, const characterise::Cell& cell,
                                          const Written& written, const SettledStates& settled, double slew) {
  auto& units = written.header.units;
  std::vector<Comparison> comparisons;
  for (auto& pin : cell.inputs) {
    auto state = characterise::side_states(cell, pin).front();
    auto delay = liberty::read_table(written.library, cell.name, cell.output, pin, "cell_rise");
    double load = delay.index2.front() * units.capacitance;
    auto windows = written_windows(written, cell, state, slew, load, Span::energy);

    for (bool input_rising : {true, false}) {
      auto output = input_rising == state.positive ? characterise::rise : characterise::fall;
      double step = check_step(written, cell, state, input_rising, slew, load);
      double charge =
          integrated_edge(session, cell, written, settled, state, input_rising, slew, load, windows[output], step)
              .input_charge;
      double simulated = (input_rising ? charge : -charge) / written.corner.vdd;

      auto name = input_rising ? "rise_capacitance" : "fall_capacitance";
      double table = liberty::read_pin_number(written.library, cell.name, pin, name) * units.capacitance;
      comparisons.push_back({fmt::format("capacitance:{}/{}/{}", cell.name, pin, name),
                             fmt::format("{} {} {} at {}, F", cell.name, pin, name, characterise::point_text(slew, load)), table,
                             simulated, factor_text(capacitance_factor), within_factor(table, simulated, capacitance_factor)});
    }
  }
  return comparisons;
}

std::vector<Comparison> leakage_check(const characterise::Cell& cell, const Written& written,
                                      const SettledStates& settled) {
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

  // Aged delays above fresh ones
  auto state = first_state(cell);
  characterise::Point points[2];
  std::filesystem::path netlists[2] = {fresh, aged};
  for (int which = 0; which < 2; ++which) {
    characterise::Testbench testbench(session, cell, corner, thresholds, netlists[which], decks);
    points[which] = testbench.arc(state, slew, load, {2e-9, 2e-9});
    session.clear();
  }
  for (auto edge : {characterise::rise, characterise::fall}) {
    auto name = characterise::table_name(characterise::Quantity::delay, edge);
    comparisons.push_back({fmt::format("sense:{}/{}", cell.name, name),
                           fmt::format("{} aged {} at {}, s", cell.name, name, characterise::point_text(slew, load)),
                           points[1].delay[edge], points[0].delay[edge], "above fresh",
                           points[1].delay[edge] > points[0].delay[edge]});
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
