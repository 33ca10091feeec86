#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "report/derate.h"
#include "error_text.h"
#include "report_cases.h"
#include "text.h"

using namespace report_cases;
using snaq::characterise::fall;
using snaq::characterise::rise;
using snaq::report::DerateRow;

namespace {

const snaq::liberty::Index small_index{{0.1, 0.4}, {0.01, 0.05}};

// Fresh inv_8 delays in ps by edge, slew and load; the aged ones add a different
// figure at every point
const double fresh_ps[2][2][2] = {{{21, 48}, {35, 83}}, {{18, 40}, {30, 71}}};
const double aged_ps[2][2][2] = {{{23.5, 52}, {39, 97.5}}, {{18.9, 41.2}, {31.3, 73.6}}};

int position(const std::vector<double>& axis, double value) {
  for (size_t i = 0; i < axis.size(); ++i)
    if (std::abs(axis[i] - value) < 1e-6 * axis[i]) return static_cast<int>(i);
  return -1;
}

// A result on the small index plus a refinement point at 0.25 ns, which the derate
// file must not hold
CellResult inverter_result(const std::string& state, const double (&values)[2][2][2]) {
  auto units = nanoseconds_and_picofarads();
  return result_of(inverter(), state, {0.1, 0.25, 0.4}, {0.01, 0.05}, units,
                   [&](size_t, Transition edge, double slew, double load) {
                     int i = position({0.1e-9, 0.4e-9}, slew);
                     int j = position({0.01e-12, 0.05e-12}, load);
                     if (i < 0) return 1e-9;
                     return values[edge][i][j] * 1e-12;
                   });
}

const DerateRow& row_at(const std::vector<DerateRow>& rows, const std::string& table, double slew, double load) {
  for (auto& row : rows)
    if (row.table == table && row.slew == slew && row.load == load) return row;
  throw std::runtime_error("no such row");
}

}  // namespace

TEST(Derate, IncreaseIsAgedLessFreshByHand) {
  auto rows = snaq::report::derate_rows(inverter(), inverter_result("slow", fresh_ps),
                                        inverter_result("slow_hot10y", aged_ps), small_index,
                                        nanoseconds_and_picofarads(), {});
  ASSERT_EQ(rows.size(), 8u) << "one arc, two edges, the four kit points only";

  // cell_rise at 0.4 ns, 0.05 pF: 97.5 ps aged less 83 ps fresh is 0.0145 ns
  auto& row = row_at(rows, "cell_rise", 0.4, 0.05);
  EXPECT_EQ(row.cell, "sg13g2_inv_8");
  EXPECT_EQ(row.pin, "A");
  EXPECT_EQ(row.when, "default");
  EXPECT_NEAR(row.fresh, 0.083, 1e-12);
  EXPECT_NEAR(row.aged, 0.0975, 1e-12);
  EXPECT_NEAR(row.increase, 0.0145, 1e-12);

  // cell_fall at 0.1 ns, 0.01 pF: 18.9 ps less 18 ps
  EXPECT_NEAR(row_at(rows, "cell_fall", 0.1, 0.01).increase, 0.0009, 1e-12);
}

TEST(Derate, PointsMatchWithinTheTolerance) {
  auto aged = inverter_result("slow_hot10y", aged_ps);
  auto shifted = aged;
  for (auto& points : shifted.grid.points) {
    std::map<snaq::characterise::PointKey, snaq::characterise::Point> moved;
    for (auto& [key, point] : points) moved[{key.first * (1 + 1e-12), key.second * (1 - 1e-12)}] = point;
    points = moved;
  }
  auto rows = snaq::report::derate_rows(inverter(), inverter_result("slow", fresh_ps), shifted, small_index,
                                        nanoseconds_and_picofarads(), {});
  EXPECT_NEAR(row_at(rows, "cell_rise", 0.4, 0.05).increase, 0.0145, 1e-12);
}

TEST(Derate, MissingPointFailsNamingIt) {
  auto aged = inverter_result("slow_hot10y", aged_ps);
  ASSERT_EQ(aged.grid.points[0].erase({0.4 * 1e-9, 0.05 * 1e-12}), 1u);
  try {
    snaq::report::derate_rows(inverter(), inverter_result("slow", fresh_ps), aged, small_index,
                              nanoseconds_and_picofarads(), {});
    FAIL() << "a missing point must fail";
  } catch (const snaq::Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("0.4 ns, 0.05 pF"), std::string::npos) << message;
    EXPECT_NE(message.find("aged"), std::string::npos) << message;
  }
}

TEST(Derate, LeftOutPinHasNoRows) {
  auto aged = inverter_result("slow_hot10y", aged_ps);
  aged.misses.push_back({0, "cell_rise", 0.1e-9, 0.01e-12, 1e-11, 2e-11});
  auto fresh = inverter_result("slow", fresh_ps);
  auto left_out = snaq::report::left_out_pins(inverter(), fresh, aged);
  EXPECT_EQ(left_out, std::set<std::string>{"A"});
  EXPECT_TRUE(snaq::report::derate_rows(inverter(), fresh, aged, small_index, nanoseconds_and_picofarads(), left_out)
                  .empty());
}

// xor2 pin A: the slower state changes between fresh and aged at one point, so the
// default arc's increase is not the increase of either state
TEST(Derate, DefaultArcIsSlowestAgedLessSlowestFresh) {
  auto units = nanoseconds_and_picofarads();
  auto states = snaq::characterise::side_states(xor2());
  auto delays = [&](double first, double second) {
    return [=](size_t state, Transition, double, double) { return (state == 0 ? first : state == 1 ? second : 50) * 1e-12; };
  };
  auto fresh = result_of(xor2(), "slow", {0.1, 0.4}, {0.01, 0.05}, units, delays(40, 45));
  auto aged = result_of(xor2(), "slow_hot10y", {0.1, 0.4}, {0.01, 0.05}, units, delays(49, 47));
  auto rows = snaq::report::derate_rows(xor2(), fresh, aged, small_index, units, {});

  ASSERT_EQ(states[0].pin, "A");
  ASSERT_EQ(states[1].pin, "A");
  std::map<std::string, double> increase;
  for (auto& row : rows)
    if (row.pin == "A" && row.table == "cell_rise" && row.slew == 0.1 && row.load == 0.01)
      increase[row.when] = row.increase;
  ASSERT_EQ(increase.size(), 3u);
  EXPECT_NEAR(increase.at("default"), 0.004, 1e-12);  // 49 less 45
  EXPECT_NEAR(increase.at(states[0].when()), 0.009, 1e-12);
  EXPECT_NEAR(increase.at(states[1].when()), 0.002, 1e-12);
}

TEST(Derate, FileRoundTrips) {
  snaq::report::Derate derate{nanoseconds_and_picofarads(), {}};
  derate.rows = snaq::report::derate_rows(inverter(), inverter_result("slow", fresh_ps),
                                          inverter_result("slow_hot10y", aged_ps), small_index, derate.units, {});
  auto text = snaq::report::derate_csv(derate);
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "cell,pin,when,table,input_slew_ns,load_pf,fresh_ns,aged_ns,increase_ns");
  auto copy = snaq::report::parse_derate(text, derate.units, "derate");
  ASSERT_EQ(copy.rows.size(), derate.rows.size());
  EXPECT_NEAR(row_at(copy.rows, "cell_rise", 0.4, 0.05).increase, 0.0145, 1e-12);
}

TEST(Derate, GarbledFileFails) {
  auto units = nanoseconds_and_picofarads();
  std::string header = "cell,pin,when,table,input_slew_ns,load_pf,fresh_ns,aged_ns,increase_ns\n";
  EXPECT_THROW(snaq::report::parse_derate("", units, "derate"), snaq::Error);
  EXPECT_THROW(snaq::report::parse_derate(header, units, "derate"), snaq::Error);
  EXPECT_THROW(snaq::report::parse_derate(header + "sg13g2_inv_8,A,default,cell_rise,0.1,0.01,0.02,0.03\n", units,
                                          "derate"),
               snaq::Error);
  EXPECT_THROW(snaq::report::parse_derate(header + "sg13g2_inv_8,A,default,cell_rise,0.1,0.01,0.02,0.03,0.0x1\n",
                                          units, "derate"),
               snaq::Error);
  EXPECT_THROW(snaq::report::parse_derate(header + "sg13g2_inv_8,A,default,rise_transition,0.1,0.01,0.02,0.03,0.01\n",
                                          units, "derate"),
               snaq::Error);
  auto picoseconds = units;
  picoseconds.time = 1e-12;
  EXPECT_THROW(snaq::report::parse_derate(header + "sg13g2_inv_8,A,default,cell_rise,0.1,0.01,0.02,0.03,0.01\n",
                                          picoseconds, "derate"),
               snaq::Error);
}

TEST(Derate, IncreaseTableNeedsEveryPoint) {
  snaq::report::Derate derate{nanoseconds_and_picofarads(), {}};
  derate.rows = snaq::report::derate_rows(inverter(), inverter_result("slow", fresh_ps),
                                          inverter_result("slow_hot10y", aged_ps), small_index, derate.units, {});
  EXPECT_NO_THROW(snaq::report::increase_table(derate, "sg13g2_inv_8", "A", "default", "cell_rise"));
  EXPECT_THROW(snaq::report::increase_table(derate, "sg13g2_inv_8", "B", "default", "cell_rise"), snaq::Error);
  derate.rows.erase(derate.rows.begin());
  EXPECT_THROW(snaq::report::increase_table(derate, "sg13g2_inv_8", "A", "default", "cell_rise"), snaq::Error);
}

TEST(UnitName, LibraryUnits) {
  EXPECT_EQ(snaq::report::unit_name(1e-9, "s"), "ns");
  EXPECT_EQ(snaq::report::unit_name(1e-12, "f"), "pf");
  EXPECT_THROW(snaq::report::unit_name(1e-11, "s"), snaq::Error);
}

// Derate bound

namespace {

snaq::report::DerateRow bound_row(const std::string& cell, const std::string& table, double fresh_ps, double aged_ps,
                                  double slew = 0.1, double load = 0.01) {
  return {cell, "A", "default", table, slew, load, fresh_ps * 1e-3, aged_ps * 1e-3, (aged_ps - fresh_ps) * 1e-3};
}

double bound_of(const std::vector<DerateRow>& rows, const std::string& cell) {
  for (auto& bound : snaq::report::derate_bounds({nanoseconds_and_picofarads(), rows}))
    if (bound.cell == cell) return bound.factor;
  return 0;
}

}  // namespace

TEST(DerateBound, LargestRatioInBothOrders) {
  auto small = bound_row("sg13g2_inv_8", "cell_rise", 100, 110);
  auto large = bound_row("sg13g2_inv_8", "cell_fall", 50, 60, 0.4, 0.05);
  EXPECT_DOUBLE_EQ(bound_of({small, large}, "sg13g2_inv_8"), 1.2);
  EXPECT_DOUBLE_EQ(bound_of({large, small}, "sg13g2_inv_8"), 1.2);

  auto bounds = snaq::report::derate_bounds({nanoseconds_and_picofarads(), {small, large}});
  ASSERT_EQ(bounds.size(), 1u);
  EXPECT_EQ(bounds[0].table, "cell_fall");
  EXPECT_DOUBLE_EQ(bounds[0].slew, 0.4);
}

TEST(DerateBound, FreshDelayJustBelowAndJustAboveTwentyPicoseconds) {
  auto counted = bound_row("sg13g2_inv_8", "cell_rise", 100, 110);
  EXPECT_DOUBLE_EQ(bound_of({counted, bound_row("sg13g2_inv_8", "cell_fall", 19.9, 39.8)}, "sg13g2_inv_8"), 1.1);
  EXPECT_NEAR(bound_of({counted, bound_row("sg13g2_inv_8", "cell_fall", 20.1, 40.2)}, "sg13g2_inv_8"), 2.0, 1e-12);
}

TEST(DerateBound, NegativeFreshDelayLeftOut) {
  auto counted = bound_row("sg13g2_nor3_2", "cell_rise", 100, 110);
  EXPECT_DOUBLE_EQ(bound_of({counted, bound_row("sg13g2_nor3_2", "cell_fall", -30, -60)}, "sg13g2_nor3_2"), 1.1);
}

TEST(DerateBound, CellWithNoPointAtTwentyPicosecondsFails) {
  std::vector<DerateRow> rows = {bound_row("sg13g2_inv_8", "cell_rise", 100, 110),
                                 bound_row("sg13g2_buf_1", "cell_rise", 19.9, 25),
                                 bound_row("sg13g2_buf_1", "cell_fall", -5, 1)};
  auto message = error_of([&] { snaq::report::derate_bounds({nanoseconds_and_picofarads(), rows}); });
  EXPECT_NE(message.find("sg13g2_buf_1"), std::string::npos) << message;
  EXPECT_EQ(message.find("sg13g2_inv_8"), std::string::npos) << message;
}

TEST(DerateBound, OneLateCellDelayDerateACellWithNeitherEdge) {
  std::vector<DerateRow> rows = {bound_row("sg13g2_xor2_1", "cell_rise", 100, 125),
                                 bound_row("sg13g2_inv_8", "cell_fall", 80, 96)};
  auto text = snaq::report::derate_tcl(snaq::report::derate_bounds({nanoseconds_and_picofarads(), rows}),
                                       "Generated by a test");
  auto lines = snaq::split(text, '\n');
  ASSERT_EQ(lines.size(), 6u);
  EXPECT_EQ(lines[0], "# Generated by a test");
  EXPECT_NE(lines[1].find("quick STA run"), std::string::npos);
  EXPECT_NE(lines[1].find("not the ageing model"), std::string::npos);
  EXPECT_NE(lines[3].find("not bounded"), std::string::npos);
  EXPECT_EQ(lines[4], "set_timing_derate -cell_delay -late 1.250000 [get_lib_cells */sg13g2_xor2_1]");
  EXPECT_EQ(lines[5], "set_timing_derate -cell_delay -late 1.200000 [get_lib_cells */sg13g2_inv_8]");
  EXPECT_EQ(text.find("-rise"), std::string::npos);
  EXPECT_EQ(text.find("-fall"), std::string::npos);
}
