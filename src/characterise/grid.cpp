#include "characterise/grid.h"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "text.h"

namespace snaq::characterise {

namespace {

constexpr double miss_fraction = 0.02;
constexpr double miss_floor = 1e-12;

struct Candidate {
  bool slew_axis = false;
  double value = 0;
  double error = 0;
};

void fill(Grid& grid, size_t states, const std::function<Point(size_t, double, double)>& simulate) {
  for (size_t state = 0; state < states; ++state)
    for (double slew : grid.slew)
      for (double load : grid.load) {
        PointKey key{slew, load};
        if (!grid.points[state].count(key)) grid.points[state][key] = simulate(state, slew, load);
      }
}

}  // namespace

std::string point_text(double slew, double load) {
  return fmt::format("{:.4g} ns, {:.4g} pF", slew * 1e9, load * 1e12);
}

double value_of(const Point& point, Quantity quantity, Transition edge) {
  switch (quantity) {
    case Quantity::delay: return point.delay[edge];
    case Quantity::slew: return point.slew[edge];
    case Quantity::energy: return point.energy[edge];
  }
  return 0;
}

std::string table_name(Quantity quantity, Transition edge) {
  const char* direction = edge == rise ? "rise" : "fall";
  switch (quantity) {
    case Quantity::delay: return fmt::format("cell_{}", direction);
    case Quantity::slew: return fmt::format("{}_transition", direction);
    case Quantity::energy: return fmt::format("{}_power", direction);
  }
  return "";
}

Table table_of(const Grid& grid, size_t state, Quantity quantity, Transition edge) {
  return default_table(grid, {state}, quantity, edge);
}

bool refinement_misses(double interpolated, double simulated) {
  return std::abs(interpolated - simulated) > std::max(miss_fraction * std::abs(simulated), miss_floor);
}

std::vector<Miss> refine(Grid& grid, size_t states, const std::function<Point(size_t, double, double)>& simulate,
                         size_t cap) {
  grid.points.resize(states);
  while (true) {
    fill(grid, states, simulate);

    std::vector<Miss> misses;
    std::vector<Candidate> candidates;
    auto probe = [&](size_t state, bool slew_axis, double slew, double load) {
      PointKey key{slew, load};
      if (!grid.points[state].count(key)) grid.points[state][key] = simulate(state, slew, load);
      auto& point = grid.points[state][key];
      for (auto quantity : {Quantity::delay, Quantity::slew})
        for (auto edge : {rise, fall}) {
          double interpolated = table_of(grid, state, quantity, edge).lookup(slew, load);
          double simulated = value_of(point, quantity, edge);
          if (!refinement_misses(interpolated, simulated)) continue;
          misses.push_back({state, table_name(quantity, edge), slew, load, interpolated, simulated});
          candidates.push_back({slew_axis, slew_axis ? slew : load, std::abs(interpolated - simulated)});
        }
    };

    for (size_t state = 0; state < states; ++state) {
      for (size_t i = 0; i + 1 < grid.slew.size(); ++i)
        for (double load : {grid.load.front(), grid.load.back()})
          probe(state, true, 0.5 * (grid.slew[i] + grid.slew[i + 1]), load);
      for (size_t j = 0; j + 1 < grid.load.size(); ++j)
        for (double slew : {grid.slew.front(), grid.slew.back()})
          probe(state, false, slew, 0.5 * (grid.load[j] + grid.load[j + 1]));
    }
    if (misses.empty()) return {};

    // Largest misses first, so the cap keeps the points that matter most
    std::stable_sort(candidates.begin(), candidates.end(),
                     [](const Candidate& a, const Candidate& b) { return a.error > b.error; });
    bool added = false;
    for (auto& candidate : candidates) {
      auto& axis = candidate.slew_axis ? grid.slew : grid.load;
      if (std::find(axis.begin(), axis.end(), candidate.value) != axis.end()) continue;
      if (axis.size() >= cap) continue;
      axis.insert(std::upper_bound(axis.begin(), axis.end(), candidate.value), candidate.value);
      added = true;
    }
    if (!added) return misses;
  }
}

size_t slowest(const std::vector<const Point*>& points, Transition edge) {
  if (points.empty()) throw Error("no side state to choose the slowest from");
  size_t best = 0;
  for (size_t i = 1; i < points.size(); ++i)
    if (points[i]->delay[edge] > points[best]->delay[edge]) best = i;
  return best;
}

Table default_table(const Grid& grid, const std::vector<size_t>& states, Quantity quantity, Transition edge) {
  if (states.empty()) throw Error("a default arc needs at least one side state");
  Table table;
  table.index1 = grid.slew;
  table.index2 = grid.load;
  for (double slew : grid.slew) {
    std::vector<double> row;
    for (double load : grid.load) {
      std::vector<const Point*> points;
      for (size_t state : states) {
        auto found = grid.points.at(state).find({slew, load});
        if (found == grid.points.at(state).end())
          throw Error(fmt::format("no simulated point at slew {:.4g} ns and load {:.4g} pF", slew * 1e9, load * 1e12));
        points.push_back(&found->second);
      }
      if (quantity == Quantity::slew) {
        auto narrower = [&](const Point* one, const Point* other) { return one->slew[edge] < other->slew[edge]; };
        auto widest = std::max_element(points.begin(), points.end(), narrower);
        row.push_back((*widest)->slew[edge]);
      } else {
        row.push_back(value_of(*points[slowest(points, edge)], quantity, edge));
      }
    }
    table.values.push_back(row);
  }
  return table;
}

}  // namespace snaq::characterise
