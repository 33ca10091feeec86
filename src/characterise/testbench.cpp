#include "characterise/testbench.h"

#include <algorithm>
#include <chrono>
#include <cmath>

#include <fmt/format.h>

#include "characterise/deck.h"
#include "netlist/netlist.h"
#include "text.h"

namespace snaq::characterise {

Testbench::Testbench(spice::Session& session, const Cell& cell, const Corner& corner, const Thresholds& thresholds,
             const std::filesystem::path& netlist, const std::filesystem::path& decks)
    : session_(session), cell_(cell), corner_(corner), thresholds_(thresholds) {
  auto subckt = netlist::read_subckt(netlist, cell.name);
  session_.load(cell_deck(decks / "arc.sp", cell, corner, subckt, netlist, {{"load", "1e-15"}}));
}

void Testbench::hold(const SideState& state, double load) {
  for (auto& command : hold_commands(state.others, corner_.vdd)) session_.command(command);
  session_.command(fmt::format("alter cload {:.6e}", load));
}

Point Testbench::arc(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                 const std::array<double, 2>& expected, const std::array<std::optional<double>, 2>& delays) {
  std::array<double, 2> steps{};
  for (bool input_rising : {true, false}) {
    Transition output = input_rising == state.positive ? rise : fall;
    steps[output] = first_step(thresholds_.full_ramp(slew, input_rising), expected[output], delays[output]);
  }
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
  hold(state, load);

  // Each edge starts from its own operating point. After a single transient with both
  // edges, the stack nodes of nor3_2 hold |Vtp| and leak down slowly, so the second
  // edge's delay depended on how long the first was held.
  Point point;
  for (bool input_rising : {true, false}) {
    Transition output = input_rising == state.positive ? rise : fall;
    auto edge = input_edge(state, input_rising, slew, load, windows[output], steps[output], stepping);
    point.delay[output] = edge.delay;
    point.slew[output] = edge.slew;
    point.energy[output] = edge.energy;
    point.input_capacitance[input_rising ? rise : fall] = edge.input_capacitance;
  }
  return point;
}

Testbench::EdgeRun Testbench::edge_at_step(const SideState& state, bool input_rising, double slew, double load,
                                    double window, double step) {
  hold(state, load);
  auto edge = input_edge(state, input_rising, slew, load, window, step, Stepping::fixed);
  return {edge.pulse, edge.stop, edge.delay, edge.slew};
}

Testbench::EdgeRun Testbench::timing_edge_at_step(const SideState& state, bool input_rising, double slew, double load,
                                                  double window, double step) {
  hold(state, load);
  auto edge = input_edge(state, input_rising, slew, load, window, step, Stepping::timing_only);
  return {edge.pulse, edge.stop, edge.delay, edge.slew};
}

Testbench::Transient Testbench::transient(const SideState& state, bool input_rising, double ramp, double window, double step,
                                  const std::string& where) {
  double from = input_rising ? 0 : corner_.vdd;
  Transient run;
  auto attempt = [&](const Try& one) {
    run.stop = stop_time(one.start, ramp, window);
    run.pulse = pulse_values(from, corner_.vdd - from, one.start, ramp, ramp, 2 * run.stop, 4 * run.stop);
    for (auto& command : edge_commands(state.pin, run.pulse)) session_.command(command);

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
    run.input = session_.vector(net_name(state.pin));
    run.output = session_.vector(net_name(cell_.output));
    run.supply = session_.vector(branch("vdd"));
    run.source = session_.vector(branch(source_name(state.pin)));

    // Every run leaves a plot behind, and thousands of them slow ngspice down
    session_.command("destroy all");
  };
  run.used = first_complete(transient_tries(ramp_start, step), attempt, cost_.retries, where);
  return run;
}

Testbench::MeasuredRun Testbench::measured_run(const SideState& state, bool input_rising, double ramp, double window,
                                       double step, Stepping stepping, int& extensions, const std::string& where) {
  double vdd = corner_.vdd;
  bool output_rising = input_rising == state.positive;
  while (true) {
    MeasuredRun result;
    auto& run = result.run;
    run = transient(state, input_rising, ramp, window, step, where);
    result.window = window;
    double start = run.used.start;
    double stop = run.time.back();
    for (auto& value : run.supply) value = -value;
    for (auto& value : run.source) value = -value;

    // Output settled at the end, with room for the energy window
    auto& measured = result.measured;
    std::string unfinished;
    double needed = 0;
    bool from_edge = false;
    if (stepping == Stepping::timing_only) {
      try {
        measured = measure_edge(run.time, run.input, run.output, input_rising, output_rising, start, stop,
                                thresholds_, vdd);
      } catch (const Error& error) {
        unfinished = error.what();
      }
    } else if (!settled_at(value_at(run.time, run.output, stop), output_rising, vdd)) {
      unfinished = "output not settled";

      // An edge past both slew thresholds already tells how long the run must be
      try {
        auto edge =
            measure_edge(run.time, run.input, run.output, input_rising, output_rising, start, stop, thresholds_, vdd);
        needed = expected_window_margin * (energy_end(edge, thresholds_) - start - ramp);
        from_edge = true;
      } catch (const Error&) {
        // not past both thresholds yet, so the window doubles
      }
    } else {
      try {
        measured =
            measure_edge(run.time, run.input, run.output, input_rising, output_rising, start, stop, thresholds_, vdd);
      } catch (const Error& error) {
        throw Error(fmt::format("{}: {}", where, error.what()));
      }
      double end = energy_end(measured, thresholds_);
      if (end > stop) {
        unfinished = "energy window past the end of the run";
        needed = expected_window_margin * (end - start - ramp);
      }
    }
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

Testbench::InputEdge Testbench::input_edge(const SideState& state, bool input_rising, double slew, double load, double window,
                                   double step, Stepping stepping) {
  double vdd = corner_.vdd;
  bool output_rising = input_rising == state.positive;
  auto where = fmt::format("{} {} at {}, input {}: slew {:.4g} ns, load {:.4g} pF", cell_.name, state.key(),
                           corner_.name, input_rising ? "rising" : "falling", slew * 1e9, load * 1e12);
  double ramp = thresholds_.full_ramp(slew, input_rising);
  int extensions = 0;
  ++cost_.edges;

  // First run, and a second at a finer step where the first needs one
  auto first = measured_run(state, input_rising, ramp, window, step, stepping, extensions, where);
  std::optional<double> finer;
  if (stepping == Stepping::chosen) finer = finer_step(first.measured, step, thresholds_.slew_derate);
  if (finer) ++cost_.reruns;
  auto done = finer ? measured_run(state, input_rising, ramp, first.window, *finer, stepping, extensions, where)
                    : std::move(first);
  auto& run = done.run;
  auto& measured = done.measured;
  double start = run.used.start;

  InputEdge edge;
  edge.delay = measured.delay;
  edge.slew = measured.slew;
  edge.pulse = run.pulse;
  edge.stop = run.stop;
  if (stepping == Stepping::timing_only) return edge;

  // Energy and input charge, less the settled currents
  auto before = state.others;
  before[state.pin] = !input_rising;
  auto after = state.others;
  after[state.pin] = input_rising;
  auto& settled_before = settled(before);
  auto& settled_after = settled(after);
  double end = energy_end(measured, thresholds_);
  double supply_charge = net_charge(run.time, run.supply, start, measured.output_time, end, settled_before.supply,
                                    settled_after.supply);

  // A slow ramp can still be moving when the energy window ends, so the gate charge
  // runs on to the end of the ramp and always covers the whole swing.
  double charge_end = std::max(end, start + ramp);
  double gate_charge = net_charge(run.time, run.source, start, measured.output_time, charge_end,
                                  settled_before.sources.at(state.pin), settled_after.sources.at(state.pin));

  // The supply charges the load on the output's rising edge; Liberty leaves that to the tool
  edge.energy = vdd * supply_charge - (output_rising ? load * vdd * vdd : 0);
  edge.input_capacitance = (input_rising ? gate_charge : -gate_charge) / vdd;
  return edge;
}

const Testbench::Settled& Testbench::settled(const std::map<std::string, bool>& inputs) {
  auto key = condition(inputs, cell_.inputs);
  auto found = settled_.find(key);
  if (found != settled_.end()) return found->second;

  for (auto& command : hold_commands(inputs, corner_.vdd)) session_.command(command);
  session_.command("op");
  Settled currents;
  currents.supply = -session_.vector(branch("vdd")).at(0);
  for (auto& pin : cell_.inputs) currents.sources[pin] = -session_.vector(branch(source_name(pin))).at(0);
  session_.command("destroy all");
  return settled_[key] = currents;
}

double Testbench::leakage(const std::map<std::string, bool>& inputs) {
  double power = settled(inputs).supply * corner_.vdd;
  if (!(power > 0))
    throw Error(fmt::format("{} {}: supply leakage {:.4g} W is not positive", cell_.name,
                            condition(inputs, cell_.inputs), power));
  return power;
}

}  // namespace snaq::characterise
