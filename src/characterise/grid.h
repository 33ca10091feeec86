#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/arcs.h"
#include "characterise/table.h"

namespace snaq::characterise {


// One transient at one slew and load: both output edges, and the charge each input
// edge draws from its source. SI units.
struct Point {
  double delay[2] = {0, 0};
  double slew[2] = {0, 0};
  double energy[2] = {0, 0};            // internal energy by output edge
  double input_capacitance[2] = {0, 0};  // by input edge
};

enum class Quantity { delay, slew, energy };

using PointKey = std::pair<double, double>;  // slew, load

struct Grid {
  std::vector<double> slew, load;
  std::vector<std::map<PointKey, Point>> points;  // by side state
};

struct Miss {
  size_t state = 0;
  std::string table;  // cell_rise, rise_transition, ...
  double slew = 0, load = 0;
  double interpolated = 0, simulated = 0;
};

// Probes the midpoint of every interval of each axis along the two outer lines of
// the other axis, and adds a midpoint to the index wherever bilinear interpolation
// misses it by more than 2 % or 1 ps. Stops when nothing misses or an axis that needs
// a point holds `cap` points; what still misses is returned.
std::vector<Miss> refine(Grid& grid, size_t states, const std::function<Point(size_t, double, double)>& simulate,
                         size_t cap = 13);

bool refinement_misses(double interpolated, double simulated);

Table table_of(const Grid& grid, size_t state, Quantity quantity, Transition edge);
std::string table_name(Quantity quantity, Transition edge);
double value_of(const Point& point, Quantity quantity, Transition edge);

// A point for messages, such as "0.3294 ns, 0.1296 pF"
std::string point_text(double slew, double load);

// A pin's default arc, for a late check: at each point, the delay and energy of the
// listed state with the largest delay for that output edge, and the largest slew of
// any listed state, taken on its own.
Table default_table(const Grid& grid, const std::vector<size_t>& states, Quantity quantity, Transition edge);

// Index of the state with the largest delay for this output edge; the first wins a tie.
size_t slowest(const std::vector<const Point*>& points, Transition edge);

}  // namespace snaq::characterise
