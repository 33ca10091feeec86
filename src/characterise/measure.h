#pragma once

#include <vector>

namespace snaq::characterise {

// Delay and slew thresholds in percent of the supply, as the library header gives them.
struct Thresholds {
  double input_rise = 0, input_fall = 0;
  double output_rise = 0, output_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 0;

  // Full swing time of a straight ramp whose library slew is `slew`.
  double full_ramp(double slew, bool rising) const;

  // Time from the ramp's delay threshold crossing to its end
  double ramp_after_threshold(double slew, bool rising) const;
  void check() const;
};

struct Edge {
  double delay = 0;        // output threshold crossing less input threshold crossing
  double slew = 0;         // between the slew thresholds, over the derate
  double output_time = 0;  // output threshold crossing
  int samples = 0;         // time points strictly inside the output's slew thresholds
};

// First crossing of `level` in the given direction within [from, to], linearly
// interpolated between samples. No crossing is an error.
double crossing(const std::vector<double>& time, const std::vector<double>& wave, double level,
                bool rising, double from, double to);

// The same, for the last crossing
double last_crossing(const std::vector<double>& time, const std::vector<double>& wave, double level, bool rising,
                     double from, double to);

Edge measure_edge(const std::vector<double>& time, const std::vector<double>& input,
                  const std::vector<double>& output, bool input_rising, bool output_rising,
                  double from, double to, const Thresholds& thresholds, double vdd);

// Switching energy is integrated from the start of the input ramp to this time: the
// output's delay crossing plus four of its 20 to 80 % times. Ending it there, and not
// at the end of the run, keeps the slow tail of stack nodes that leak towards a rail
// from making the figure depend on how long the run was.
constexpr double energy_window_edges = 4.0;
double energy_end(const Edge& edge, const Thresholds& thresholds);

double value_at(const std::vector<double>& time, const std::vector<double>& wave, double at);

// Trapezoidal integral over [from, to], with the ends interpolated.
double integrate(const std::vector<double>& time, const std::vector<double>& wave, double from, double to);

}  // namespace snaq::characterise
