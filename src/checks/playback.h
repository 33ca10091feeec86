#pragma once

#include <filesystem>
#include <functional>
#include <utility>
#include <vector>

#include "characterise/characterise.h"
#include "checks/checks.h"
#include "liberty/parser.h"
#include "report/derate.h"
#include "report/findings.h"
#include "spice/session.h"

namespace snaq::checks {

// Arcs of the cell in the order the derate file lists them. A cell with none fails.
std::vector<report::Arc> derate_arcs(const characterise::Cell& cell, const report::Derate& derate);

// Key of one arc's comparison at one point, in library units
std::string playback_key(const characterise::Cell& cell, const report::Arc& arc, double slew, double load);

// |value - reference| <= max(5 % of |reference|, 2 ps), in seconds
bool within_playback_bound(double value, double reference);

// Points off the index in library units: intervals (1, 1), (3, 3) and the last of
// both axes, at a third of the slew interval and two thirds of the load interval
std::vector<std::pair<double, double>> playback_points(const std::vector<double>& slew,
                                                       const std::vector<double>& load);

// Fresh library delay plus the derate increase, both looked up bilinearly, in seconds
double playback_delay(const characterise::Table& fresh, const characterise::Table& increase, double slew, double load,
                      double time_unit);

// One side state at one point, in SI units
using DirectRun = std::function<characterise::Point(const characterise::SideState&, double, double)>;

// Every arc of the cell in the derate file against direct runs. A default arc takes the
// largest delay of its states. A direct run that fails fails its comparisons.
std::vector<Comparison> playback_comparisons(const characterise::Cell& cell, const report::Derate& derate,
                                             const liberty::Group& fresh_library, const DirectRun& direct);

// The aged netlist of `aged` simulated at each playback point
std::vector<Comparison> playback_check(spice::Session& session, const characterise::Cell& cell,
                                       const report::Derate& derate, const liberty::Group& fresh_library,
                                       const Written& aged);

// A written centre degradation against the aged run less the fresh run at that point
Comparison findings_comparison(const report::WrittenFinding& finding, const characterise::Cell& cell,
                               const liberty::Units& units, const DirectRun& fresh, const DirectRun& aged);

std::vector<Comparison> findings_check(spice::Session& session, const characterise::Cell& cell,
                                       const report::WrittenFinding& finding, const std::filesystem::path& fresh_netlist,
                                       const Written& aged);

// Comparisons of one check job with the CPU time it took, as a worker writes them
struct TimedComparisons {
  std::vector<Comparison> comparisons;
  double cpu_seconds = 0;
};

void write_timed(const std::filesystem::path& path, const TimedComparisons& timed);
TimedComparisons read_timed(const std::filesystem::path& path);

}  // namespace snaq::checks
