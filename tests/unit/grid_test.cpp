#include <algorithm>
#include <functional>
#include <map>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/grid.h"
#include "text.h"

using snaq::characterise::Grid;
using snaq::characterise::Miss;
using snaq::characterise::Point;
using snaq::characterise::Quantity;
using snaq::characterise::fall;
using snaq::characterise::refine;
using snaq::characterise::refinement_misses;
using snaq::characterise::rise;
using snaq::characterise::slowest;
using snaq::characterise::default_table;
using snaq::characterise::table_of;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

Point point(double delay_rise, double delay_fall, double slew_rise, double slew_fall, double energy_rise = 0,
            double energy_fall = 0) {
  Point result;
  result.delay[rise] = delay_rise;
  result.delay[fall] = delay_fall;
  result.slew[rise] = slew_rise;
  result.slew[fall] = slew_fall;
  result.energy[rise] = energy_rise;
  result.energy[fall] = energy_fall;
  return result;
}

// Same value in every delay and slew, so a miss shows on every table
Point uniform(double value) { return point(value, value, value, value); }

// Counts every simulation by state and point
struct Simulator {
  std::function<double(size_t, double, double)> surface;
  std::map<std::tuple<size_t, double, double>, int> calls;

  std::function<Point(size_t, double, double)> function() {
    return [this](size_t state, double slew, double load) {
      ++calls[{state, slew, load}];
      return uniform(surface(state, slew, load));
    };
  }

  int total() const {
    int sum = 0;
    for (auto& [key, count] : calls) sum += count;
    return sum;
  }

  void expect_each_once() const {
    for (auto& [key, count] : calls)
      EXPECT_EQ(count, 1) << "state " << std::get<0>(key) << " slew " << std::get<1>(key) / ps << " ps load "
                          << std::get<2>(key) / ff << " fF";
  }
};

Grid two_by_two() {
  Grid grid;
  grid.slew = {20 * ps, 500 * ps};
  grid.load = {1 * ff, 101 * ff};
  return grid;
}

double bilinear(size_t state, double slew, double load) {
  return (10 + state) * ps + 0.5 * slew + 1e3 * load + 1e12 * slew * load;
}

// Flat up to the load midpoint, then 1 ps per fF
double bent(size_t, double slew, double load) {
  double bend = 51 * ff;
  return 10 * ps + 0.5 * slew + 1e3 * std::max(0.0, load - bend);
}

}  // namespace

// Miss rule

TEST(RefinementMisses, TwoPercentAtOneHundredPicoseconds) {
  EXPECT_TRUE(refinement_misses(102.01 * ps, 100 * ps));
  EXPECT_FALSE(refinement_misses(101.99 * ps, 100 * ps));
  EXPECT_TRUE(refinement_misses(97.99 * ps, 100 * ps));
  EXPECT_FALSE(refinement_misses(98.01 * ps, 100 * ps));
}

TEST(RefinementMisses, OnePicosecondFloorAtTwentyPicoseconds) {
  EXPECT_TRUE(refinement_misses(21.01 * ps, 20 * ps));
  EXPECT_FALSE(refinement_misses(20.99 * ps, 20 * ps));
  EXPECT_TRUE(refinement_misses(18.99 * ps, 20 * ps));
  EXPECT_FALSE(refinement_misses(19.01 * ps, 20 * ps));
}

TEST(RefinementMisses, ExactValueNeverMisses) {
  EXPECT_FALSE(refinement_misses(100 * ps, 100 * ps));
  EXPECT_FALSE(refinement_misses(0, 0));
}

// Slowest state

TEST(Slowest, LargerDelayInEitherOrder) {
  auto fast = point(10 * ps, 30 * ps, 0, 0);
  auto slow = point(20 * ps, 5 * ps, 0, 0);
  EXPECT_EQ(slowest({&fast, &slow}, rise), 1u);
  EXPECT_EQ(slowest({&slow, &fast}, rise), 0u);
}

TEST(Slowest, EachEdgePicksItsOwnState) {
  auto first = point(10 * ps, 30 * ps, 0, 0);
  auto second = point(20 * ps, 5 * ps, 0, 0);
  EXPECT_EQ(slowest({&first, &second}, rise), 1u);
  EXPECT_EQ(slowest({&first, &second}, fall), 0u);
  EXPECT_EQ(slowest({&second, &first}, rise), 0u);
  EXPECT_EQ(slowest({&second, &first}, fall), 1u);
}

TEST(Slowest, LargestOfThree) {
  auto a = point(10 * ps, 0, 0, 0);
  auto b = point(40 * ps, 0, 0, 0);
  auto c = point(25 * ps, 0, 0, 0);
  EXPECT_EQ(slowest({&a, &b, &c}, rise), 1u);
  EXPECT_EQ(slowest({&b, &c, &a}, rise), 0u);
  EXPECT_EQ(slowest({&c, &a, &b}, rise), 2u);
}

TEST(Slowest, TiePicksTheFirst) {
  auto a = point(30 * ps, 0, 1 * ps, 0);
  auto b = point(30 * ps, 0, 2 * ps, 0);
  auto c = point(10 * ps, 0, 0, 0);
  EXPECT_EQ(slowest({&a, &b}, rise), 0u);
  EXPECT_EQ(slowest({&b, &a}, rise), 0u);
  EXPECT_EQ(slowest({&c, &a, &b}, rise), 1u);
}

TEST(Slowest, EmptyThrows) {
  EXPECT_THROW(slowest({}, rise), snaq::Error);
}

// Default arc table

namespace {

// Two states whose order of slowness flips between points. The slower state mostly has
// the smaller slew and energy, so a slew that followed the delay would show.
Grid flipping() {
  Grid grid = two_by_two();
  double s0 = grid.slew[0], s1 = grid.slew[1], l0 = grid.load[0], l1 = grid.load[1];
  grid.points.resize(2);
  //                                rise delay, fall delay, rise slew, fall slew, rise energy, fall energy
  grid.points[0][{s0, l0}] = point(50 * ps, 20 * ps, 10 * ps, 35 * ps, 1 * ff, 9 * ff);
  grid.points[1][{s0, l0}] = point(40 * ps, 25 * ps, 90 * ps, 15 * ps, 8 * ff, 2 * ff);
  grid.points[0][{s0, l1}] = point(70 * ps, 90 * ps, 80 * ps, 60 * ps, 3 * ff, 2 * ff);
  grid.points[1][{s0, l1}] = point(75 * ps, 85 * ps, 50 * ps, 70 * ps, 2 * ff, 5 * ff);
  grid.points[0][{s1, l0}] = point(95 * ps, 60 * ps, 30 * ps, 45 * ps, 4 * ff, 6 * ff);
  grid.points[1][{s1, l0}] = point(90 * ps, 65 * ps, 40 * ps, 40 * ps, 7 * ff, 3 * ff);
  grid.points[0][{s1, l1}] = point(60 * ps, 120 * ps, 15 * ps, 20 * ps, 5 * ff, 4 * ff);
  grid.points[1][{s1, l1}] = point(70 * ps, 110 * ps, 12 * ps, 30 * ps, 3 * ff, 6 * ff);
  return grid;
}

}  // namespace

TEST(DefaultTable, TakesTheLargestSlewOnItsOwn) {
  auto grid = flipping();
  auto slew_rise = default_table(grid, {0, 1}, Quantity::slew, rise);
  ASSERT_EQ(slew_rise.values.size(), 2u);
  EXPECT_EQ(slew_rise.values[0], (std::vector<double>{90 * ps, 80 * ps}));
  EXPECT_EQ(slew_rise.values[1], (std::vector<double>{40 * ps, 15 * ps}));

  auto slew_fall = default_table(grid, {0, 1}, Quantity::slew, fall);
  EXPECT_EQ(slew_fall.values[0], (std::vector<double>{35 * ps, 70 * ps}));
  EXPECT_EQ(slew_fall.values[1], (std::vector<double>{45 * ps, 30 * ps}));
}

// The trial's case: two states at one point, 37.6 and 83.1 ps, the smaller slew on the
// slower state, put first and then second
TEST(DefaultTable, LargerSlewInTheFirstStateAndInTheSecond) {
  for (bool larger_first : {true, false}) {
    Grid grid;
    grid.slew = {100 * ps};
    grid.load = {10 * ff};
    grid.points.resize(2);
    auto slow = point(300 * ps, 200 * ps, 37.6 * ps, 50 * ps, 1 * ff, 1 * ff);
    auto fast = point(250 * ps, 180 * ps, 83.1 * ps, 20 * ps, 1 * ff, 1 * ff);
    grid.points[0][{100 * ps, 10 * ff}] = larger_first ? fast : slow;
    grid.points[1][{100 * ps, 10 * ff}] = larger_first ? slow : fast;
    EXPECT_EQ(default_table(grid, {0, 1}, Quantity::slew, rise).values[0][0], 83.1 * ps) << larger_first;
    EXPECT_EQ(default_table(grid, {0, 1}, Quantity::delay, rise).values[0][0], 300 * ps) << larger_first;
    EXPECT_EQ(default_table(grid, {0, 1}, Quantity::slew, fall).values[0][0], 50 * ps) << larger_first;
  }
}

TEST(DefaultTable, TakesTheLargestDelay) {
  auto grid = flipping();
  auto delay_rise = default_table(grid, {0, 1}, Quantity::delay, rise);
  EXPECT_EQ(delay_rise.values[0], (std::vector<double>{50 * ps, 75 * ps}));
  EXPECT_EQ(delay_rise.values[1], (std::vector<double>{95 * ps, 70 * ps}));
  auto delay_fall = default_table(grid, {0, 1}, Quantity::delay, fall);
  EXPECT_EQ(delay_fall.values[0], (std::vector<double>{25 * ps, 90 * ps}));
  EXPECT_EQ(delay_fall.values[1], (std::vector<double>{65 * ps, 120 * ps}));
}

TEST(DefaultTable, EnergyFollowsTheSlowerState) {
  auto grid = flipping();
  auto energy_rise = default_table(grid, {0, 1}, Quantity::energy, rise);
  EXPECT_EQ(energy_rise.values[0], (std::vector<double>{1 * ff, 2 * ff}));
  EXPECT_EQ(energy_rise.values[1], (std::vector<double>{4 * ff, 3 * ff}));
  auto energy_fall = default_table(grid, {0, 1}, Quantity::energy, fall);
  EXPECT_EQ(energy_fall.values[0], (std::vector<double>{2 * ff, 2 * ff}));
  EXPECT_EQ(energy_fall.values[1], (std::vector<double>{3 * ff, 4 * ff}));
}

TEST(DefaultTable, StateOrderDoesNotMatter) {
  auto grid = flipping();
  for (auto quantity : {Quantity::delay, Quantity::slew, Quantity::energy})
    for (auto edge : {rise, fall})
      EXPECT_EQ(default_table(grid, {0, 1}, quantity, edge).values,
                default_table(grid, {1, 0}, quantity, edge).values);
}

TEST(DefaultTable, OneStateIsItsOwnTable) {
  auto grid = flipping();
  auto table = table_of(grid, 1, Quantity::slew, rise);
  EXPECT_EQ(table.index1, grid.slew);
  EXPECT_EQ(table.index2, grid.load);
  EXPECT_EQ(table.values[0], (std::vector<double>{90 * ps, 50 * ps}));
  EXPECT_EQ(table.values[1], (std::vector<double>{40 * ps, 12 * ps}));
}

TEST(DefaultTable, MissingPointOrStateThrows) {
  auto grid = flipping();
  EXPECT_THROW(default_table(grid, {}, Quantity::delay, rise), snaq::Error);

  auto holed = flipping();
  holed.points[1].erase({holed.slew[1], holed.load[0]});
  EXPECT_THROW(default_table(holed, {0, 1}, Quantity::delay, rise), snaq::Error);
  EXPECT_NO_THROW(default_table(holed, {0}, Quantity::delay, rise));
}

// Refinement

TEST(Refine, BilinearSurfaceNeedsNoPoint) {
  Simulator simulator{bilinear, {}};
  auto grid = two_by_two();
  auto misses = refine(grid, 2, simulator.function());

  EXPECT_TRUE(misses.empty());
  EXPECT_EQ(grid.slew, two_by_two().slew);
  EXPECT_EQ(grid.load, two_by_two().load);

  // four grid points and four midpoint probes per state
  EXPECT_EQ(simulator.total(), 16);
  simulator.expect_each_once();
}

TEST(Refine, SharpBendGetsTheMidpoint) {
  Simulator simulator{bent, {}};
  auto grid = two_by_two();
  auto misses = refine(grid, 2, simulator.function());

  EXPECT_TRUE(misses.empty());
  EXPECT_EQ(grid.slew, two_by_two().slew);
  ASSERT_EQ(grid.load.size(), 3u);
  EXPECT_EQ(grid.load[1], 0.5 * (1 * ff + 101 * ff));

  // the new column is there for both states
  for (size_t state = 0; state < 2; ++state)
    for (double slew : grid.slew)
      for (double load : grid.load)
        EXPECT_EQ(grid.points[state].count({slew, load}), 1u) << state;

  // and bilinear interpolation now lands on the surface at the probes
  for (size_t state = 0; state < 2; ++state)
    for (double load : {26 * ff, 76 * ff})
      for (double slew : grid.slew)
        EXPECT_NEAR(table_of(grid, state, Quantity::delay, rise).lookup(slew, load), bent(state, slew, load),
                    1e-18);
}

TEST(Refine, NoPointIsSimulatedTwice) {
  Simulator simulator{bent, {}};
  auto grid = two_by_two();
  refine(grid, 2, simulator.function());
  simulator.expect_each_once();

  // per state: 4 grid points, 4 first probes (two of which became the new column),
  // then 4 probes either side of the new load
  EXPECT_EQ(simulator.total(), 2 * 12);
}

TEST(Refine, CapEqualToTheSizeAddsNothing) {
  Simulator simulator{bent, {}};
  auto grid = two_by_two();
  auto misses = refine(grid, 2, simulator.function(), 2);

  EXPECT_EQ(grid.slew, two_by_two().slew);
  EXPECT_EQ(grid.load, two_by_two().load);
  ASSERT_FALSE(misses.empty());
  for (auto& miss : misses) {
    EXPECT_EQ(miss.load, 0.5 * (1 * ff + 101 * ff));
    EXPECT_NEAR(miss.simulated, bent(miss.state, miss.slew, miss.load), 1e-18);
    EXPECT_NEAR(miss.interpolated - miss.simulated, 25 * ps, 1e-18);
  }

  // every delay and slew table of both states, on both outer slews
  EXPECT_EQ(misses.size(), 2u * 2u * 4u);
  simulator.expect_each_once();
}

TEST(Refine, CapStopsACurvedAxis) {
  // A parabola k x^2 misses each midpoint by k h^2 / 4, here 25 ps on the first 100 fF
  // interval and still above the 1 ps floor after two halvings
  Simulator simulator{[](size_t, double, double load) { return 1e16 * load * load; }, {}};
  auto grid = two_by_two();
  auto misses = refine(grid, 1, simulator.function(), 4);

  EXPECT_EQ(grid.load.size(), 4u);
  EXPECT_EQ(grid.slew, two_by_two().slew);
  EXPECT_FALSE(misses.empty());
  EXPECT_TRUE(std::is_sorted(grid.load.begin(), grid.load.end()));
  simulator.expect_each_once();
}
