#include "characterise/testbench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <array>

#include <fmt/format.h>

#include "characterise/deck.h"
#include "netlist/netlist.h"
#include "text.h"

namespace snaq::characterise {

Testbench::Testbench(spice::Session& session, const Cell& cell, const Corner& corner, const Thresholds& thresholds,
             const std::filesystem::path& netlist, const std::filesystem::path& decks)
    : session_(session), cell_(cell), corner_(corner), thresholds_(thresholds),
      subckt_(netlist::read_subckt(netlist, cell.name)), netlist_(netlist), decks_(decks) {
  if (!cell.sequential())
    session_.load(cell_deck(decks / "arc.sp", cell, corner, subckt_, netlist, {{"load", "1e-15"}}));
}

void Testbench::select(const std::map<std::string, bool>& inputs, bool bit) {
  if (!cell_.sequential()) return;
  auto line = nodeset_line(cell_, subckt_, inputs, bit, corner_.vdd);
  if (line == selected_) return;

  // ngspice numbers its circuits from the last loaded, which is circuit 1
  auto found = std::find(circuits_.begin(), circuits_.end(), line);
  if (found == circuits_.end()) {
    session_.load(cell_deck(decks_ / "arc.sp", cell_, corner_, subckt_, netlist_, {{"load", "1e-15"}}, {}, bit, inputs));
    circuits_.push_back(line);
  } else {
    session_.command(fmt::format("setcirc {}", circuits_.end() - found));
  }
  selected_ = line;
  for (auto& command : circuit_commands_) session_.command(command);
}

void Testbench::set_circuit_commands(const std::vector<std::string>& commands) {
  circuit_commands_ = commands;

  // A sequential cell's first circuit is loaded by its first select
  if (cell_.sequential() && selected_.empty()) return;
  for (auto& command : circuit_commands_) session_.command(command);
}

Testbench::EdgeSetup Testbench::setup(const SideState& state, Transition output_edge) const {
  EdgeSetup edge;
  edge.input_rising = state.input_rising(output_edge);
  edge.output_rising = output_edge == rise;
  edge.output = output_of(cell_, state);
  edge.before = state.start_inputs(cell_, output_edge);
  edge.bit_before = state.start_bit(cell_, output_edge);
  edge.bit_after = state.end_bit(cell_, output_edge);
  if (!state.sequential()) return edge;

  auto after = edge.before;
  after[state.pin] = edge.input_rising;
  for (auto& output : cell_.output_pins()) {
    bool from = cell_.output_level(output, edge.before, edge.bit_before);
    bool to = cell_.output_level(output, after, edge.bit_after);
    if (output != edge.output && from != to) edge.companions[output] = to;
  }
  return edge;
}

Transition Testbench::output_edge_of(const SideState& state, bool input_rising) const {
  if (state.type == ArcType::rising_edge)
    throw Error(fmt::format("{} {}: a clock arc's output edge is not given by its input edge", cell_.name,
                            state.key()));
  for (auto edge : state.output_edges())
    if (state.input_rising(edge) == input_rising) return edge;
  throw Error(fmt::format("{} {}: no output edge follows an input {}", cell_.name, state.key(),
                          input_rising ? "rising" : "falling"));
}

void Testbench::hold(const EdgeSetup& edge, const std::string& pin, double load) {
  select(edge.before, edge.bit_before);
  auto others = edge.before;
  others.erase(pin);
  for (auto& command : hold_commands(others, corner_.vdd)) session_.command(command);
  for (auto& output : cell_.output_pins())
    session_.command(fmt::format("alter {} {:.6e}", load_name(cell_, output), load));
}

Point Testbench::arc(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                 const std::array<double, 2>& expected, const std::array<std::optional<double>, 2>& delays) {
  std::array<double, 2> steps{};
  for (auto output : state.output_edges())
    steps[output] =
        first_step(input_step(thresholds_, slew, state.input_rising(output)), expected[output],
                   delays[output]);
  return point(state, slew, load, windows, steps, Stepping::chosen);
}

Point Testbench::arc_at_step(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                         double step) {
  return point(state, slew, load, windows, {step, step}, Stepping::fixed);
}

Point Testbench::timing_at_step(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                            double step) {
  return point(state, slew, load, windows, {step, step}, Stepping::timing_only);
}

Point Testbench::point(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                   const std::array<double, 2>& steps, Stepping stepping) {
  // Each edge starts from its own operating point. After a single transient with both
  // edges, the stack nodes of nor3_2 hold |Vtp| and leak down slowly, so the second
  // edge's delay depended on how long the first was held.
  Point point;
  if (!state.sequential()) {
    hold(setup(state, rise), state.pin, load);
    for (bool input_rising : {true, false}) {
      Transition output = input_rising == state.positive ? rise : fall;
      auto edge = input_edge(state, output, slew, load, windows[output], steps[output], stepping);
      point.delay[output] = edge.delay;
      point.slew[output] = edge.slew;
      point.energy[output] = edge.energy;
      point.input_capacitance[input_rising ? rise : fall] = edge.input_capacitance;
    }
    return point;
  }

  // A sequential arc's input capacitance comes from the capacitance runs. An event
  // already run for the other output at a chosen step is taken as it is, because its
  // step and window were chosen and checked for both outputs.
  for (auto output : state.output_edges()) {
    auto setting = setup(state, output);
    auto key = event_key(state, setting, slew, load);
    auto found = stepping == Stepping::chosen ? events_.find(key) : events_.end();
    if (found != events_.end()) {
      auto& measured = found->second.companions.at(setting.output);
      point.delay[output] = measured.delay;
      point.slew[output] = measured.slew;
      point.energy[output] = found->second.energy;
      continue;
    }
    hold(setting, state.pin, load);
    auto edge = input_edge(state, output, slew, load, windows[output], steps[output], stepping);
    point.delay[output] = edge.delay;
    point.slew[output] = edge.slew;
    point.energy[output] = edge.energy;
    if (stepping != Stepping::chosen) continue;

    // The event with every output that it switches
    auto event = edge;
    event.companions[setting.output] = Edge{edge.delay, edge.slew, 0, 0};
    events_[key] = event;
  }
  return point;
}

std::string Testbench::event_key(const SideState& state, const EdgeSetup& setting, double slew, double load) const {
  return fmt::format("{} {} {} {:.9e} {:.9e}", state.pin, stored_condition(cell_, {setting.before, setting.bit_before}),
                     setting.input_rising, slew, load);
}

std::optional<Point> Testbench::cached_point(const SideState& state, double slew, double load) const {
  Point point;
  for (auto output : state.output_edges()) {
    auto setting = setup(state, output);
    auto found = events_.find(event_key(state, setting, slew, load));
    if (found == events_.end()) return std::nullopt;
    auto& measured = found->second.companions.at(setting.output);
    point.delay[output] = measured.delay;
    point.slew[output] = measured.slew;
    point.energy[output] = found->second.energy;
  }
  return point;
}

Testbench::EdgeRun Testbench::edge_at_step(const SideState& state, bool input_rising, double slew, double load,
                                    double window, double step) {
  return output_edge_at_step(state, output_edge_of(state, input_rising), slew, load, window, step);
}

Testbench::EdgeRun Testbench::output_edge_at_step(const SideState& state, Transition output_edge, double slew,
                                                  double load, double window, double step) {
  hold(setup(state, output_edge), state.pin, load);
  auto edge = input_edge(state, output_edge, slew, load, window, step, Stepping::fixed);
  return {edge.pwl, edge.stop, edge.delay, edge.slew};
}

Testbench::EdgeRun Testbench::timing_edge_at_step(const SideState& state, bool input_rising, double slew, double load,
                                                  double window, double step) {
  auto output_edge = output_edge_of(state, input_rising);
  hold(setup(state, output_edge), state.pin, load);
  auto edge = input_edge(state, output_edge, slew, load, window, step, Stepping::timing_only);
  return {edge.pwl, edge.stop, edge.delay, edge.slew};
}

Testbench::Transient Testbench::transient(const std::string& pin, const EdgeSetup& edge, double slew, double window,
                                          double step, const std::string& where) {
  double input_time = thresholds_.edge_time(slew, edge.input_rising);
  Transient run;
  auto attempt = [&](const Try& one) {
    run.stop = stop_time(one.start, input_time, window);
    run.pwl = pwl_values(thresholds_.edge_points(one.start, slew, edge.input_rising, corner_.vdd));
    for (auto& command : edge_commands(pin, run.pwl)) session_.command(command);

    std::string aborted;
    auto started = std::chrono::steady_clock::now();
    try {
      session_.command(spice::transient_command(step, run.stop, one.maximum_step, where));
    } catch (const spice::Aborted& error) {
      aborted = error.what();
    }
    cost_.analysis_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // A run that ends short of its stop time was aborted, whether or not ngspice said so
    if (aborted.empty()) {
      run.time = session_.vector("time");
      double end = run.time.back();
      if (std::abs(end - run.stop) > std::max(0.01 * step, 1e-6 * run.stop))
        aborted = fmt::format("run ended at {:.6g} ns, not {:.6g} ns", end * 1e9, run.stop * 1e9);
    }
    if (!aborted.empty()) {
      session_.command("destroy all");
      throw spice::Aborted(aborted);
    }
    run.input = session_.vector(net_name(pin));
    run.output = session_.vector(net_name(edge.output));
    run.supply = session_.vector(branch("vdd"));
    run.source = session_.vector(branch(source_name(pin)));
    for (auto& output : cell_.output_pins()) run.final_outputs[output] = session_.vector(net_name(output)).back();
    for (auto& [output, rising] : edge.companions) run.companions[output] = session_.vector(net_name(output));

    // Every run leaves a plot behind, and thousands of them slow ngspice down
    session_.command("destroy all");
  };
  run.used = first_complete(transient_tries(ramp_start, step), attempt, cost_.retries, where);
  return run;
}

Testbench::MeasuredRun Testbench::measured_run(const std::string& pin, const EdgeSetup& edge, double slew,
                                               double window, double step, Stepping stepping, int& extensions,
                                               const std::string& where) {
  double vdd = corner_.vdd;
  bool input_rising = edge.input_rising;
  bool output_rising = edge.output_rising;
  double input_time = thresholds_.edge_time(slew, input_rising);
  while (true) {
    MeasuredRun result;
    auto& run = result.run;
    run = transient(pin, edge, slew, window, step, where);
    result.window = window;
    double start = run.used.start;
    double stop = run.time.back();
    for (auto& value : run.supply) value = -value;
    for (auto& value : run.source) value = -value;

    // Every switching output settled at the end, with room for its energy window
    struct Examined {
      std::string unfinished;
      double needed = 0;
      bool from_edge = false;
    };
    auto examine = [&](const std::vector<double>& wave, bool output_rising, Edge& measured) {
      Examined examined;
      if (stepping == Stepping::timing_only) {
        try {
          measured =
              measure_edge(run.time, run.input, wave, input_rising, output_rising, start, stop, thresholds_, vdd);
        } catch (const Error& error) {
          examined.unfinished = error.what();
        }
      } else if (!settled_at(value_at(run.time, wave, stop), output_rising, vdd)) {
        examined.unfinished = "output not settled";

        // An edge past both slew thresholds already tells how long the run must be
        try {
          auto edge = measure_edge(run.time, run.input, wave, input_rising, output_rising, start, stop, thresholds_,
                                   vdd);
          examined.needed = expected_window_margin * (energy_end(edge, thresholds_) - start - input_time);
          examined.from_edge = true;
        } catch (const Error&) {
          // not past both thresholds yet, so the window doubles
        }
      } else {
        try {
          measured =
              measure_edge(run.time, run.input, wave, input_rising, output_rising, start, stop, thresholds_, vdd);
        } catch (const Error& error) {
          throw Error(fmt::format("{}: {}", where, error.what()));
        }
        double end = energy_end(measured, thresholds_);
        if (end > stop) {
          examined.unfinished = "energy window past the end of the run";
          examined.needed = expected_window_margin * (end - start - input_time);
        }
      }
      return examined;
    };
    auto examined = examine(run.output, output_rising, result.measured);
    for (auto& [output, rising] : edge.companions) {
      auto other = examine(run.companions.at(output), rising, result.companions[output]);
      if (other.unfinished.empty()) continue;
      if (examined.unfinished.empty()) examined.unfinished = fmt::format("{} {}", output, other.unfinished);
      if (other.needed > examined.needed) {
        examined.needed = other.needed;
        examined.from_edge = other.from_edge;
      }
    }
    auto& unfinished = examined.unfinished;
    double needed = examined.needed;
    bool from_edge = examined.from_edge;
    if (unfinished.empty()) return result;

    // Where the edge was measured, the run's length is known, and otherwise it doubles.
    // A run whose energy window fits but whose output has not settled has a slow tail,
    // so it doubles too.
    if (extensions == most_extensions)
      throw Error(fmt::format("{}: {} after {} window extensions", where, unfinished, most_extensions));
    ++extensions;
    ++cost_.extensions;
    if (needed > window) {
      ++(from_edge ? cost_.edge_extensions : cost_.energy_extensions);
      window = needed;
    } else {
      ++cost_.doubled_extensions;
      window = 2 * window;
    }
  }
}

Testbench::InputEdge Testbench::input_edge(const SideState& state, Transition output_edge, double slew, double load,
                                           double window, double step, Stepping stepping) {
  double vdd = corner_.vdd;
  auto setting = setup(state, output_edge);
  bool input_rising = setting.input_rising;
  bool output_rising = setting.output_rising;
  auto where = fmt::format("{} {} at {}, input {}: slew {:.4g} ns, load {:.4g} pF", cell_.name, state.key(),
                           corner_.name, input_rising ? "rising" : "falling", slew * 1e9, load * 1e12);
  if (state.sequential()) where += fmt::format(", output {}", output_rising ? "rising" : "falling");
  double input_time = thresholds_.edge_time(slew, input_rising);
  int extensions = 0;
  ++cost_.edges;

  // First run, and a second at a finer step where the first or a companion needs one
  auto first = measured_run(state.pin, setting, slew, window, step, stepping, extensions, where);
  std::optional<double> finer;
  if (stepping == Stepping::chosen) {
    finer = finer_step(first.measured, step, thresholds_.slew_derate);
    for (auto& [output, measured] : first.companions)
      if (auto other = finer_step(measured, step, thresholds_.slew_derate)) finer = std::min(finer.value_or(*other), *other);
  }
  if (finer) ++cost_.reruns;
  auto done = finer ? measured_run(state.pin, setting, slew, first.window, *finer, stepping, extensions, where)
                    : std::move(first);
  auto& run = done.run;
  auto& measured = done.measured;
  double start = run.used.start;

  InputEdge edge;
  edge.delay = measured.delay;
  edge.slew = measured.slew;
  edge.pwl = run.pwl;
  edge.stop = run.stop;
  edge.companions = done.companions;
  if (stepping == Stepping::timing_only) return edge;

  // Energy and input charge, less the settled currents
  auto after = setting.before;
  after[state.pin] = input_rising;
  auto& settled_before = settled(setting.before, setting.bit_before);
  auto& settled_after = settled(after, setting.bit_after);
  double end = energy_end(measured, thresholds_);
  for (auto& [output, other] : done.companions) end = std::max(end, energy_end(other, thresholds_));
  double supply_charge = net_charge(run.time, run.supply, start, measured.output_time, end, settled_before.supply,
                                    settled_after.supply);

  // A slow input edge can still be moving when the energy window ends, so the gate
  // charge runs on to the end of the edge and always covers the whole swing.
  double charge_end = std::max(end, start + input_time);
  double gate_charge = net_charge(run.time, run.source, start, measured.output_time, charge_end,
                                  settled_before.sources.at(state.pin), settled_after.sources.at(state.pin));

  // The supply charges the load on each rising output; Liberty leaves that to the tool.
  // A flip-flop's arcs into Q and Q_N each give the whole event's energy, as the kit's do.
  int rising_outputs = output_rising ? 1 : 0;
  for (auto& [output, rising] : setting.companions) rising_outputs += rising ? 1 : 0;
  edge.energy = vdd * supply_charge - rising_outputs * load * vdd * vdd;
  edge.input_capacitance = (input_rising ? gate_charge : -gate_charge) / vdd;
  return edge;
}

const Testbench::Settled& Testbench::settled(const std::map<std::string, bool>& inputs, bool bit) {
  auto key = cell_.sequential() ? stored_condition(cell_, {inputs, bit}) : condition(inputs, cell_.inputs);
  auto found = settled_.find(key);
  if (found != settled_.end()) return found->second;

  select(inputs, bit);
  for (auto& command : hold_commands(inputs, corner_.vdd)) session_.command(command);
  session_.command("op");
  Settled currents;
  currents.supply = -session_.vector(branch("vdd")).at(0);
  for (auto& pin : cell_.inputs) currents.sources[pin] = -session_.vector(branch(source_name(pin))).at(0);
  if (cell_.sequential()) {
    std::string wrong;
    for (auto& output : cell_.output_pins()) {
      double level = session_.vector(net_name(output)).at(0);
      double rail = cell_.output_level(output, inputs, bit) ? corner_.vdd : 0;
      if (std::abs(level - rail) > bit_margin * corner_.vdd)
        wrong += fmt::format(" {} at {:.4f} V against {:.2f} V;", output, level, rail);
    }
    if (!wrong.empty()) {
      session_.command("destroy all");
      throw Error(fmt::format("{} vector {} with bit {}: the operating point does not hold the bit:{}", cell_.name,
                              condition(inputs, cell_.inputs), bit ? 1 : 0, wrong.substr(0, wrong.size() - 1)));
    }
  }
  session_.command("destroy all");
  return settled_[key] = currents;
}

double Testbench::leakage(const std::map<std::string, bool>& inputs, bool bit) {
  double power = settled(inputs, bit).supply * corner_.vdd;
  if (!(power > 0))
    throw Error(fmt::format("{} {}: supply leakage {:.4g} W is not positive", cell_.name,
                            cell_.sequential() ? stored_condition(cell_, {inputs, bit}) : condition(inputs, cell_.inputs),
                            power));
  return power;
}

Testbench::QuietEdge Testbench::quiet_edge(const std::string& pin, const std::map<std::string, bool>& before, bool bit,
                                           double slew, double load) {
  EdgeSetup edge;
  edge.before = before;
  edge.bit_before = bit;
  edge.input_rising = !before.at(pin);
  edge.bit_after = next_bit(cell_, before, bit, pin, edge.input_rising);
  edge.output = cell_.output_pins().front();
  hold(edge, pin, load);
  for (auto& output : cell_.output_pins())
    session_.command(fmt::format("alter {} {:.6e}", load_name(cell_, output), load));

  auto where = fmt::format("{} pin {} {} from {} with bit {} at {}", cell_.name, pin,
                           edge.input_rising ? "rising" : "falling", condition(before, cell_.inputs), bit ? 1 : 0,
                           corner_.name);
  double input_time = thresholds_.edge_time(slew, edge.input_rising);
  double step = std::min(step_cap, input_step(thresholds_, slew, edge.input_rising));
  ++cost_.edges;
  auto after = before;
  after[pin] = edge.input_rising;

  // The window is a guess, so a run whose outputs have not settled on the rails that
  // the edge leaves them at runs again with the window doubled
  double window = quiet_window;
  Transient run;
  for (int extensions = 0;; ++extensions) {
    run = transient(pin, edge, slew, window, step, where);
    std::string unsettled;
    for (auto& [output, level] : run.final_outputs)
      if (!settled_at(level, cell_.output_level(output, after, edge.bit_after), corner_.vdd))
        unsettled += fmt::format(" {} at {:.4f} V", output, level);
    if (unsettled.empty()) break;
    if (extensions == most_extensions)
      throw Error(fmt::format("{}: outputs not settled after {} window extensions:{}", where, most_extensions,
                              unsettled));
    ++cost_.extensions;
    ++cost_.doubled_extensions;
    window *= 2;
  }
  double start = run.used.start;
  double end = run.time.back();
  for (auto& value : run.supply) value = -value;
  for (auto& value : run.source) value = -value;

  auto& settled_before = settled(before, edge.bit_before);
  auto& settled_after = settled(after, edge.bit_after);
  double split = start + input_time;
  QuietEdge quiet;
  quiet.charge = net_charge(run.time, run.source, start, split, end, settled_before.sources.at(pin),
                            settled_after.sources.at(pin));
  quiet.energy = corner_.vdd * net_charge(run.time, run.supply, start, split, end, settled_before.supply,
                                          settled_after.supply);
  return quiet;
}

namespace {

// The state whose capacitance is written: the other pins low or, where low turns the
// clear on, high, with bit 0
bool nominal_vector(const Cell& cell, const std::string& pin, const StoredVector& vector) {
  if (vector.bit) return false;
  for (auto& [input, level] : vector.inputs) {
    if (input == pin) continue;
    auto low = vector.inputs;
    low[input] = false;
    bool wanted = cell.cleared(low) ? true : false;
    if (level != wanted) return false;
  }
  return true;
}

}  // namespace

std::array<double, 2> Testbench::held_capacitance(const std::string& pin, const std::map<std::string, bool>& before,
                                                  double slew, double load) {
  auto after = before;
  after[pin] = true;
  double rise_charge = quiet_edge(pin, before, false, slew, load).charge;
  double fall_charge = quiet_edge(pin, after, false, slew, load).charge;
  return {rise_charge / corner_.vdd, -fall_charge / corner_.vdd};
}

Capacitance Testbench::pin_capacitance(const std::string& pin, double slew, double load) {
  Capacitance capacitance;
  bool nominal[2] = {false, false};
  bool any[2] = {false, false};
  for (auto& vector : stored_vectors(cell_))
    for (bool input_rising : {true, false}) {
      if (vector.inputs.at(pin) == input_rising) continue;
      auto edge = quiet_edge(pin, vector.inputs, vector.bit, slew, load);
      double value = (input_rising ? edge.charge : -edge.charge) / corner_.vdd;
      int side = input_rising ? rise : fall;
      double& low = input_rising ? capacitance.rise_low : capacitance.fall_low;
      double& high = input_rising ? capacitance.rise_high : capacitance.fall_high;
      low = any[side] ? std::min(low, value) : value;
      high = any[side] ? std::max(high, value) : value;
      any[side] = true;
      if (nominal_vector(cell_, pin, vector)) {
        (input_rising ? capacitance.rise : capacitance.fall) = value;
        nominal[side] = true;
      }
    }
  if (!nominal[rise] || !nominal[fall])
    throw Error(fmt::format("{} pin {}: no nominal state for its capacitance", cell_.name, pin));
  if (!(capacitance.rise_low > 0 && capacitance.fall_low > 0))
    throw Error(fmt::format("{} pin {}: input capacitance is not positive", cell_.name, pin));
  return capacitance;
}

std::array<double, 2> Testbench::quiet_clock_energy(double slew, double load) {
  auto& clock = cell_.ff->clocked_on;
  std::array<double, 2> energy{};
  std::array<int, 2> count{};
  for (auto& vector : stored_vectors(cell_)) {
    if (cell_.cleared(vector.inputs) || cell_.ff->next_state.evaluate(vector.inputs) != vector.bit) continue;
    bool rising = !vector.inputs.at(clock);
    int side = rising ? rise : fall;
    energy[side] += quiet_edge(clock, vector.inputs, vector.bit, slew, load).energy;
    ++count[side];
  }
  for (auto side : {rise, fall}) {
    if (count[side] == 0) throw Error(fmt::format("{}: no clock edge leaves its outputs still", cell_.name));
    energy[side] /= count[side];
  }
  return energy;
}

}  // namespace snaq::characterise
