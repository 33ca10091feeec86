#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/characterise.h"
#include "liberty/kit.h"
#include "netlist/netlist.h"
#include "report/derate.h"
#include "report/findings.h"
#include "spice/session.h"

namespace snaq::report {

// Saturation current against gate voltage of one device type, both as magnitudes
struct Sweep {
  std::vector<double> gate;     // |Vgs|, V
  std::vector<double> current;  // |Id|, A
};

struct Sweeps {
  Sweep nmos, pmos;
};

// Id = K * (|Vgs| - Vth)^n over [low, high] of |Vgs|, with Vth as a magnitude
struct AlphaPower {
  double k = 0, n = 0, vth = 0;
  double low = 0, high = 0;
  double worst_error = 0;  // largest |fit - sweep| / sweep over the range
};

// Fitted range of |Vgs| as fractions of VDD
constexpr double fit_low = 0.5;
constexpr double fit_high = 1.0;

// Search range of the fitted n. An n within 1e-3 of either end has run to the edge,
// and one exactly 1e-3 inside has not.
constexpr double least_n = 0.5, most_n = 4.0;
bool n_on_search_edge(double n);

// Least squares on the current itself. A fit whose Vth or n ends on the edge of its
// search fails, as does a range with fewer than ten points or a current that is not
// positive there. `what` names the sweep in messages.
AlphaPower fit_alpha_power(const Sweep& sweep, double low, double high, const std::string& what);

// W and L of an instance line, in metres, with its m folded into W. The kit's ng
// splits W into fingers and leaves the total as it is.
struct DeviceSize {
  double width = 0, length = 0;
};

DeviceSize device_size(const std::string& line, const std::string& where);

// A SPICE number with an optional scale suffix (f, p, n, u, m, k, meg, g, t)
double spice_number(const std::string& text, const std::string& where);

// The instance line of one device in a subcircuit as read
std::string instance_line(const netlist::Subckt& subckt, const std::string& device);

// Drain current sweeps of one LV device of each type, sized as in the kit's inv_1,
// from decks/iv.sp in a session of a pool worker
Sweeps sweep_devices(spice::Session& session, const characterise::Corner& corner,
                     const std::filesystem::path& decks);

// The same in a worker of its own under `runs`, for a caller outside the pool
Sweeps run_sweeps(const characterise::Corner& corner, const std::filesystem::path& decks,
                  const std::filesystem::path& runs);

struct CornerFit {
  std::string corner;
  double vdd = 0;
  AlphaPower nmos, pmos;

  const AlphaPower& of(const std::string& type) const;  // "nmos" or "pmos"
};

CornerFit fit_corner(const characterise::Corner& corner, const Sweeps& sweeps);

// One device of a switching path with its shift
struct PathDevice {
  std::string name, type;
  DeviceSize size;
  double millivolts = 0;
};

// Equation 4 summed over the path, each term weighted by the device's share of the
// path's L/W, in percent
double path_estimate(const std::vector<PathDevice>& devices, const CornerFit& fit, const std::string& where);

// Devices that pull each stage of `path` to its rail once `state`'s input edge has
// settled: the switching devices and every conducting device in series or parallel
// with them between the stage output and the rail
std::vector<std::string> conducting_devices(const netlist::Subckt& subckt, const characterise::SideState& state,
                                            bool input_rising, const Path& path);

struct Estimate {
  std::string cell, pin, when, table;
  std::string state;  // the side state the estimate is taken in
  std::string devices;
  double estimate_percent = 0;
  double simulated_percent = 0;

  double difference() const { return estimate_percent - simulated_percent; }
};

// Every library arc of the cell at the centre of the kit's index. A default arc takes
// the state whose fresh delay sets the default table there.
std::vector<Estimate> cell_estimates(const characterise::Cell& cell, const characterise::CellResult& fresh,
                                     const characterise::CellResult& aged, const liberty::Index& index,
                                     const liberty::Units& units, const netlist::Subckt& subckt,
                                     const std::map<std::string, Shift>& shifts, const CornerFit& fit,
                                     const std::set<std::string>& left_out);

struct ClosedForm {
  std::string first_line;
  std::string state;  // such as slow_hot10y
  CornerFit fit;
  std::vector<Estimate> estimates;
};

// Median and worst (largest in magnitude, the first of a tie) difference of a list, in
// percentage points
struct Spread {
  double median = 0;
  size_t worst = 0;
};

Spread spread(const std::vector<double>& differences);

std::string closed_form_csv(const ClosedForm& report);
std::string closed_form_markdown(const ClosedForm& report);

// Caption of the plot, free of quotes so that it passes through gnuplot's -e
std::string closed_form_caption(const ClosedForm& report);

}  // namespace snaq::report
