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
  // ramp, and `expected` and `delays` the output edge time and delay that the step is
  // chosen for (zero and empty where none is known), all by output edge.
  Point arc(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
            const std::array<double, 2>& expected = {}, const std::array<std::optional<double>, 2>& delays = {});

  // One point at a fixed step, with no second run
  Point arc_at_step(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                    double step);

  // Delay and slew of one point at a fixed step, each edge's run stopped once the
  // output has passed its far slew threshold. ngspice's time points up to a stop time do
  // not depend on it, so the figures are those of a run to the settled rail. Energy and
  // input capacitance are not measured and stay zero.
  Point timing_at_step(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
                       double step);

  // One input edge at a fixed step with no second run, and the pin's pulse values and
  // stop time it ran with. A window too short for the output is still lengthened.
  struct EdgeRun {
    std::string pulse;
    double stop = 0;
    double delay = 0;
    double slew = 0;
  };
  EdgeRun edge_at_step(const SideState& state, bool input_rising, double slew, double load, double window,
                       double step);

  // The same for delay and slew alone, the run stopped as timing_at_step stops it
  EdgeRun timing_edge_at_step(const SideState& state, bool input_rising, double slew, double load, double window,
                              double step);

  double leakage(const std::map<std::string, bool>& inputs);

  // Counts of edges, second runs, windows lengthened and tran seconds so far
  const Cost& cost() const { return cost_; }

 private:
  struct InputEdge {
    double delay = 0, slew = 0, energy = 0, input_capacitance = 0;
    std::string pulse;
    double stop = 0;
  };

  // The waves of one complete transient, with the try that completed it
  struct Transient {
    Try used;
    std::string pulse;
    double stop = 0;
    std::vector<double> time, input, output, supply, source;
  };
  Transient transient(const SideState& state, bool input_rising, double ramp, double window, double step,
                      const std::string& where);

  // Side inputs held and the load set for one point
  void hold(const SideState& state, double load);

  // How an input edge is run: at its chosen step with a second run where the edge or
  // the delay holds too few steps, at a fixed step, or at a fixed step for delay and
  // slew alone
  enum class Stepping { chosen, fixed, timing_only };

  // Both input edges at one point, each at its output edge's window and step
  Point point(const SideState& state, double slew, double load, const std::array<double, 2>& windows,
              const std::array<double, 2>& steps, Stepping stepping);

  InputEdge input_edge(const SideState& state, bool input_rising, double slew, double load, double window,
                       double step, Stepping stepping);

  // A transient whose output edge was measured, with the window it ran with. A window
  // too short is lengthened, and `extensions` counts that over the edge's runs.
  struct MeasuredRun {
    Transient run;
    Edge measured;
    double window = 0;
  };
  MeasuredRun measured_run(const SideState& state, bool input_rising, double ramp, double window, double step,
                           Stepping stepping, int& extensions, const std::string& where);

  // Settled supply and input source currents with every input held, by input vector
  struct Settled {
    double supply = 0;
    std::map<std::string, double> sources;
  };
  const Settled& settled(const std::map<std::string, bool>& inputs);
  std::map<std::string, Settled> settled_;

  spice::Session& session_;
  const Cell& cell_;
  const Corner& corner_;
  Thresholds thresholds_;
  Cost cost_;
};

}  // namespace snaq::characterise
