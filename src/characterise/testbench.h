#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "spice/session.h"

namespace snaq::characterise {

// One cell's deck, loaded once, and its input edges. Every point is run with `alter`
// on the load and the held inputs.
class Testbench {
 public:
  Testbench(spice::Session& session, const Cell& cell, const Corner& corner, const Thresholds& thresholds,
        const std::filesystem::path& netlist, const std::filesystem::path& decks);

  // `windows` holds the time that the output gets to switch and settle after the input
  // edge, and `expected` and `delays` the output edge time and delay that the step is
  // chosen for (zero and empty where none is known), all by output edge.
  Point arc(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
            const std::array<double, 2>& expected = {}, const std::array<std::optional<double>, 2>& delays = {});

  // A flip-flop arc's point from events already run for the arc into its other output,
  // or nothing where one of its edges has not run
  std::optional<Point> cached_point(const SideState& state, double slew, double load) const;

  // One point at a fixed step, with no second run
  Point arc_at_step(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                    double step);

  // Delay and slew of one point at a fixed step, each edge's run stopped once the
  // output has passed its far slew threshold. ngspice's time points up to a stop time do
  // not depend on it, so the figures are those of a run to the settled rail. Energy and
  // input capacitance are not measured and stay zero.
  Point timing_at_step(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                       double step);

  // One input edge at a fixed step with no second run, and the pin's PWL values and
  // stop time it ran with. A window too short for the output is still lengthened.
  struct EdgeRun {
    std::string pwl;
    double stop = 0;
    double delay = 0;
    double slew = 0;
  };
  EdgeRun edge_at_step(const SideState& state, bool input_rising, double slew, double load, double window,
                       double step);

  // The same by output edge, for an arc whose input always moves the same way
  EdgeRun output_edge_at_step(const SideState& state, Transition output_edge, double slew, double load,
                              double window, double step);

  // The same for delay and slew alone, the run stopped as timing_at_step stops it
  EdgeRun timing_edge_at_step(const SideState& state, bool input_rising, double slew, double load, double window,
                              double step);

  double leakage(const std::map<std::string, bool>& inputs, bool bit = false);

  // A sequential cell's pin capacitance: charge over swing at the pin's source over
  // the pin's ramp and a fixed settling window, in every state of the other pins and
  // the stored bit, with the nominal from the state that nominal_vector names
  Capacitance pin_capacitance(const std::string& pin, double slew, double load);

  // A combinational pin's rise and fall capacitance in a state that holds the output:
  // charge over swing at the pin's source over its edge and the fixed window, from
  // `before` (the pin low) and back
  std::array<double, 2> held_capacitance(const std::string& pin, const std::map<std::string, bool>& before, double slew,
                                         double load);

  // Internal energy of a clock edge that switches no output, over the same fixed window:
  // the mean over the data levels equal to the stored bit, by clock edge
  std::array<double, 2> quiet_clock_energy(double slew, double load);

  // Counts of edges, second runs, windows lengthened and tran seconds so far
  const Cost& cost() const { return cost_; }

  // Commands that every circuit of the testbench must have, such as shifts set by
  // `alter`, applied now and again after each change of circuit
  void set_circuit_commands(const std::vector<std::string>& commands);

 private:
  struct InputEdge {
    double delay = 0, slew = 0, energy = 0, input_capacitance = 0;
    std::string pwl;
    double stop = 0;
    std::map<std::string, Edge> companions;
  };

  // A flip-flop's events already run at a chosen step, by pin, start state, slew and
  // load, so that the arc into the other output takes the same run
  std::map<std::string, InputEdge> events_;

  // What one input edge starts from and ends in: the inputs held, the pin among them at
  // its level before the edge, the stored bit before and after, and the output measured
  struct EdgeSetup {
    std::map<std::string, bool> before;
    bool bit_before = false, bit_after = false;
    bool input_rising = false, output_rising = false;
    std::string output;

    // The other outputs that the edge switches, each with its direction. A flip-flop's
    // Q and Q_N switch in one event, and its energy window covers both.
    std::map<std::string, bool> companions;
  };
  EdgeSetup setup(const SideState& state, Transition output_edge) const;
  std::string event_key(const SideState& state, const EdgeSetup& setting, double slew, double load) const;
  Transition output_edge_of(const SideState& state, bool input_rising) const;

  // The waves of one complete transient, with the try that completed it
  struct Transient {
    Try used;
    std::string pwl;
    double stop = 0;
    std::vector<double> time, input, output, supply, source;
    std::map<std::string, double> final_outputs;  // every output's level at the stop time
    std::map<std::string, std::vector<double>> companions;
  };
  Transient transient(const std::string& pin, const EdgeSetup& edge, double slew, double window, double step,
                      const std::string& where);

  // Inputs held, the circuit of the stored bit chosen and the load set for one edge.
  // Only the measured output is loaded on a sequential cell.
  void hold(const EdgeSetup& edge, const std::string& pin, double load);

  // The circuit whose .nodeset holds `bit` under these inputs, loaded the first time
  void select(const std::map<std::string, bool>& inputs, bool bit);

  // How an input edge is run: at its chosen step with a second run where the edge or
  // the delay holds too few steps, at a fixed step, or at a fixed step for delay and
  // slew alone
  enum class Stepping { chosen, fixed, timing_only };

  // Both input edges at one point, each at its output edge's window and step
  Point point(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
              const std::array<double, 2>& steps, Stepping stepping);

  InputEdge input_edge(const SideState& state, Transition output_edge, double slew, double load, double window,
                       double step, Stepping stepping);

  // A transient whose output edge was measured, with the window it ran with. A window
  // too short is lengthened, and `extensions` counts that over the edge's runs.
  struct MeasuredRun {
    Transient run;
    Edge measured;
    std::map<std::string, Edge> companions;
    double window = 0;
  };
  MeasuredRun measured_run(const std::string& pin, const EdgeSetup& edge, double slew, double window, double step,
                           Stepping stepping, int& extensions, const std::string& where);

  // Settled supply and input source currents with every input held, by input vector
  // and stored bit. A sequential cell's outputs must lie within 10 % of the supply of
  // the rails that the bit gives.
  struct Settled {
    double supply = 0;
    std::map<std::string, double> sources;
  };
  const Settled& settled(const std::map<std::string, bool>& inputs, bool bit = false);
  std::map<std::string, Settled> settled_;

  // Charge drawn from the pin's source and energy from the supply over the pin's edge
  // and the fixed window, less the settled currents
  struct QuietEdge {
    double charge = 0, energy = 0;
  };
  QuietEdge quiet_edge(const std::string& pin, const std::map<std::string, bool>& before, bool bit, double slew,
                       double load);

  // A sequential cell's circuits by their .nodeset line, in the order loaded
  std::vector<std::string> circuits_;
  std::string selected_;
  std::vector<std::string> circuit_commands_;
  netlist::Subckt subckt_;
  std::filesystem::path netlist_, decks_;

  spice::Session& session_;
  const Cell& cell_;
  const Corner& corner_;
  Thresholds thresholds_;
  Cost cost_;
};

}  // namespace snaq::characterise
