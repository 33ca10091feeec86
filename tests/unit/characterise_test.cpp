#include <array>
#include <filesystem>
#include <map>
#include <optional>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "characterise/testbench.h"
#include "liberty/kit.h"
#include "netlist/netlist.h"
#include "spice/pool.h"
#include "error_text.h"
#include "scratch.h"
#include "text.h"

using namespace snaq::characterise;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

// A point whose output slews are the given rise and fall values
Point with_slews(double rise_slew, double fall_slew) {
  Point point;
  point.slew[rise] = rise_slew;
  point.slew[fall] = fall_slew;
  return point;
}

}  // namespace

// Step choice

TEST(FirstStep, NoNeighbourTakesATwentiethOfTheRamp) {
  EXPECT_DOUBLE_EQ(first_step(31 * ps / 20, 0, std::nullopt), 1.55 * ps);
  EXPECT_DOUBLE_EQ(first_step(4178 * ps / 20, 0, std::nullopt), 20 * ps);
}

TEST(FirstStep, NeighbourEdgeTakesATwentyFifth) {
  EXPECT_DOUBLE_EQ(first_step(31 * ps / 20, 100 * ps, std::nullopt), 4 * ps);
  EXPECT_DOUBLE_EQ(first_step(4178 * ps / 20, 6.5 * ps, std::nullopt), 0.26 * ps);
  EXPECT_DOUBLE_EQ(first_step(31 * ps / 20, 1000 * ps, std::nullopt), 20 * ps);
}

// a221oi_1 at fast, C1 rising when A1&!A2&B1&!B2 at 2.507 ns and 1 fF, with the edge
// that the release expected there
TEST(FirstStep, ShortDelayTakesATwentyFifthOfIt) {
  EXPECT_NEAR(first_step(4179 * ps / 20, 352.45 * ps, 111.9 * ps), 4.476 * ps, 1e-18);
  EXPECT_NEAR(first_step(4179 * ps / 20, 352.45 * ps, -111.9 * ps), 4.476 * ps, 1e-18);
  EXPECT_NEAR(first_step(4179 * ps / 20, 0, 111.9 * ps), 4.476 * ps, 1e-18);
}

TEST(FirstStep, LongDelayLeavesTheEdgeRule) {
  EXPECT_DOUBLE_EQ(first_step(31 * ps / 20, 100 * ps, 500 * ps), 4 * ps);
  EXPECT_DOUBLE_EQ(first_step(4178 * ps / 20, 1000 * ps, 2000 * ps), 20 * ps);
}

TEST(FirstStep, DelayNearZeroStopsAtOnePicosecond) {
  EXPECT_DOUBLE_EQ(first_step(4178 * ps / 20, 300 * ps, 0.0), 1 * ps);
  EXPECT_DOUBLE_EQ(first_step(4178 * ps / 20, 300 * ps, -3 * ps), 1 * ps);
  EXPECT_DOUBLE_EQ(first_step(31 * ps / 20, 6.5 * ps, 2 * ps), 0.26 * ps);
}

TEST(DelayStep, ShareOfTheDelayWithItsFloor) {
  EXPECT_DOUBLE_EQ(delay_step(111.9 * ps, 20), 5.595 * ps);
  EXPECT_DOUBLE_EQ(delay_step(-40 * ps, 20), 2 * ps);
  EXPECT_DOUBLE_EQ(delay_step(10 * ps, 20), 1 * ps);
}

TEST(ExpectedEdge, NoPointRunYet) {
  std::vector<std::map<PointKey, Point>> states(2);
  EXPECT_EQ(expected_edge(states, 0, 100 * ps, 10 * ff, rise, 1.0), 0);
  EXPECT_EQ(expected_edge({}, 0, 100 * ps, 10 * ff, rise, 1.0), 0);
}

TEST(ExpectedEdge, BetweenTwoLoadsAtThisSlew) {
  std::vector<std::map<PointKey, Point>> states(1);
  states[0][{100 * ps, 10 * ff}] = with_slews(20 * ps, 30 * ps);
  states[0][{100 * ps, 30 * ff}] = with_slews(60 * ps, 90 * ps);
  states[0][{200 * ps, 20 * ff}] = with_slews(500 * ps, 500 * ps);
  EXPECT_NEAR(expected_edge(states, 0, 100 * ps, 20 * ff, rise, 1.0), 40 * ps, 1e-18);
  EXPECT_NEAR(expected_edge(states, 0, 100 * ps, 20 * ff, fall, 1.0), 60 * ps, 1e-18);
  EXPECT_NEAR(expected_edge(states, 0, 100 * ps, 20 * ff, fall, 0.5), 30 * ps, 1e-18);
}

TEST(ExpectedEdge, BeyondTwoLoadsOnEitherSide) {
  std::vector<std::map<PointKey, Point>> states(1);
  states[0][{100 * ps, 10 * ff}] = with_slews(20 * ps, 30 * ps);
  states[0][{100 * ps, 20 * ff}] = with_slews(40 * ps, 50 * ps);
  EXPECT_NEAR(expected_edge(states, 0, 100 * ps, 40 * ff, rise, 1.0), 80 * ps, 1e-18);
  EXPECT_NEAR(expected_edge(states, 0, 100 * ps, 5 * ff, rise, 1.0), 10 * ps, 1e-18);
}

TEST(ExpectedEdge, AlongTheSlewAxisWhereTheLoadLineHasOnePoint) {
  std::vector<std::map<PointKey, Point>> states(1);
  states[0][{100 * ps, 10 * ff}] = with_slews(20 * ps, 30 * ps);
  states[0][{300 * ps, 10 * ff}] = with_slews(60 * ps, 70 * ps);
  EXPECT_NEAR(expected_edge(states, 0, 200 * ps, 10 * ff, rise, 1.0), 40 * ps, 1e-18);
}

TEST(ExpectedEdge, AnotherStateAtThisPointBeforeTheNearest) {
  std::vector<std::map<PointKey, Point>> states(2);
  states[0][{100 * ps, 10 * ff}] = with_slews(20 * ps, 30 * ps);
  states[1][{100 * ps, 10 * ff}] = with_slews(25 * ps, 35 * ps);
  states[1][{300 * ps, 10 * ff}] = with_slews(90 * ps, 95 * ps);
  EXPECT_NEAR(expected_edge(states, 0, 300 * ps, 10 * ff, rise, 1.0), 90 * ps, 1e-18);
  EXPECT_NEAR(expected_edge(states, 0, 300 * ps, 30 * ff, fall, 1.0), 30 * ps, 1e-18);
}

// Nearest by the logarithms of slew and load, with the nearer point first in key order
// and then second
TEST(ExpectedEdge, NearestPointByLogarithms) {
  std::vector<std::map<PointKey, Point>> states(1);
  states[0][{100 * ps, 10 * ff}] = with_slews(11 * ps, 12 * ps);
  states[0][{400 * ps, 110 * ff}] = with_slews(77 * ps, 78 * ps);
  EXPECT_NEAR(expected_edge(states, 0, 150 * ps, 30 * ff, rise, 1.0), 11 * ps, 1e-18);
  EXPECT_NEAR(expected_edge(states, 0, 300 * ps, 80 * ff, fall, 1.0), 78 * ps, 1e-18);
}

namespace {

Point with_delays(double rise_delay, double fall_delay) {
  Point point;
  point.delay[rise] = rise_delay;
  point.delay[fall] = fall_delay;
  return point;
}

}  // namespace

TEST(ExpectedDelay, NoPointRunYet) {
  std::vector<std::map<PointKey, Point>> states(2);
  EXPECT_FALSE(expected_delay(states, 0, 100 * ps, 10 * ff, rise));
  EXPECT_FALSE(expected_delay({}, 0, 100 * ps, 10 * ff, rise));
}

TEST(ExpectedDelay, LineAcrossZeroIsKept) {
  std::vector<std::map<PointKey, Point>> states(1);
  states[0][{2000 * ps, 10 * ff}] = with_delays(30 * ps, 10 * ps);
  states[0][{2000 * ps, 20 * ff}] = with_delays(50 * ps, 40 * ps);
  EXPECT_NEAR(*expected_delay(states, 0, 2000 * ps, 15 * ff, fall), 25 * ps, 1e-18);
  EXPECT_NEAR(*expected_delay(states, 0, 2000 * ps, 1 * ff, rise), 12 * ps, 1e-18);
  EXPECT_NEAR(*expected_delay(states, 0, 2000 * ps, 5 * ff, fall), -5 * ps, 1e-18);
}

TEST(ExpectedDelay, AnotherStateAtThisPointBeforeTheNearest) {
  std::vector<std::map<PointKey, Point>> states(2);
  states[0][{100 * ps, 10 * ff}] = with_delays(20 * ps, 30 * ps);
  states[1][{300 * ps, 10 * ff}] = with_delays(90 * ps, 95 * ps);
  EXPECT_NEAR(*expected_delay(states, 0, 300 * ps, 10 * ff, fall), 95 * ps, 1e-18);
  EXPECT_NEAR(*expected_delay(states, 0, 300 * ps, 30 * ff, rise), 20 * ps, 1e-18);
}

TEST(StopTime, RampAndWindowAfterTheStart) {
  EXPECT_DOUBLE_EQ(stop_time(20 * ps, 310 * ps, 1000 * ps), 1330 * ps);
}

// Settling and the second run

TEST(SettledAt, WithinOnePercentOfTheRailItSwitchedTo) {
  EXPECT_TRUE(settled_at(0.0099, false, 1.0));
  EXPECT_FALSE(settled_at(0.01, false, 1.0));
  EXPECT_FALSE(settled_at(0.9999, false, 1.0));
  EXPECT_TRUE(settled_at(0.9901, true, 1.0));
  EXPECT_FALSE(settled_at(0.9899, true, 1.0));
  EXPECT_FALSE(settled_at(0.0001, true, 1.0));
  EXPECT_TRUE(settled_at(1.2 - 0.0119, true, 1.2));
  EXPECT_FALSE(settled_at(1.2 - 0.0121, true, 1.2));
}

namespace {

Edge measured_edge(double delay, double slew, int samples) {
  Edge edge;
  edge.delay = delay;
  edge.slew = slew;
  edge.samples = samples;
  return edge;
}

}  // namespace

TEST(FinerStep, TwentySamplesInTheEdgeAndATwentiethOfTheDelay) {
  // 200 ps delay allows 10 ps; 19 samples need a twentieth of the 100 ps edge
  EXPECT_FALSE(finer_step(measured_edge(200 * ps, 100 * ps, 20), 10 * ps, 1.0));
  EXPECT_DOUBLE_EQ(*finer_step(measured_edge(200 * ps, 100 * ps, 19), 10 * ps, 1.0), 5 * ps);
  EXPECT_DOUBLE_EQ(*finer_step(measured_edge(200 * ps, 100 * ps, 19), 4 * ps, 1.0), 4 * ps);
  EXPECT_DOUBLE_EQ(*finer_step(measured_edge(200 * ps, 100 * ps, 19), 10 * ps, 0.5), 2.5 * ps);

  // A step just above a twentieth of the delay
  EXPECT_DOUBLE_EQ(*finer_step(measured_edge(200 * ps, 400 * ps, 40), 10.01 * ps, 1.0), 10 * ps);
  EXPECT_DOUBLE_EQ(*finer_step(measured_edge(-200 * ps, 400 * ps, 40), 10.01 * ps, 1.0), 10 * ps);
  EXPECT_DOUBLE_EQ(*finer_step(measured_edge(200 * ps, 100 * ps, 40), 10.01 * ps, 1.0), 5 * ps);

  // The delay's share stops at 1 ps
  EXPECT_FALSE(finer_step(measured_edge(2 * ps, 100 * ps, 40), 1 * ps, 1.0));
  EXPECT_DOUBLE_EQ(*finer_step(measured_edge(2 * ps, 100 * ps, 40), 1.5 * ps, 1.0), 1 * ps);
}

// Net charge

// 2 A for 3 s is 6 C, less 0.5 A for the second before the split and 1.5 A for the two after
TEST(NetCharge, LessEachSettledCurrentOnItsOwnSide) {
  std::vector<double> time = {0, 1, 2, 3};
  std::vector<double> current = {2, 2, 2, 2};
  EXPECT_DOUBLE_EQ(net_charge(time, current, 0, 1, 3, 0.5, 1.5), 2.5);
  EXPECT_DOUBLE_EQ(net_charge(time, current, 0, 2, 3, 1.5, 0.5), 2.5);
  EXPECT_DOUBLE_EQ(net_charge(time, current, 0, 1, 3, 0, 0), 6);
}

// Pin capacitance

namespace {

CellResult capacitance_result(double nominal_rise, double nominal_fall) {
  CellResult result;
  result.cell = "sg13g2_inv_8";
  result.states = side_states(Cell{"sg13g2_inv_8", {"A"}, "Y", Function::parse("!A")});
  result.grid.slew = {10 * ps, 100 * ps, 1000 * ps};
  result.grid.load = {1 * ff, 100 * ff};
  result.grid.points.resize(1);
  double value = 20 * ff;
  for (double slew : result.grid.slew)
    for (double load : result.grid.load) {
      Point point;
      point.input_capacitance[rise] = value += 0.5 * ff;
      point.input_capacitance[fall] = value + 0.25 * ff;
      result.grid.points[0][{slew, load}] = point;
    }
  auto& nominal = result.grid.points[0][{100 * ps, 1 * ff}];
  nominal.input_capacitance[rise] = nominal_rise;
  nominal.input_capacitance[fall] = nominal_fall;
  return result;
}

}  // namespace

TEST(PinCapacitance, MiddleSlewLeastLoadWithItsRange) {
  auto capacitance = pin_capacitance(capacitance_result(22 * ff, 23 * ff), "A", 100 * ps, {});
  EXPECT_DOUBLE_EQ(capacitance.rise, 22 * ff);
  EXPECT_DOUBLE_EQ(capacitance.fall, 23 * ff);
  EXPECT_DOUBLE_EQ(capacitance.rise_low, 20.5 * ff);
  EXPECT_DOUBLE_EQ(capacitance.rise_high, 23 * ff);
  EXPECT_DOUBLE_EQ(capacitance.fall_low, 20.75 * ff);
  EXPECT_DOUBLE_EQ(capacitance.fall_high, 23.25 * ff);
}

// Two slews added below the kit's middle one move the grid's middle down to 40 ps
TEST(PinCapacitance, KitMiddleSlewAfterRefinement) {
  auto result = capacitance_result(22 * ff, 23 * ff);
  result.grid.slew = {10 * ps, 20 * ps, 40 * ps, 100 * ps, 1000 * ps};
  for (double slew : {20 * ps, 40 * ps})
    for (double load : result.grid.load) {
      Point point;
      point.input_capacitance[rise] = 24 * ff;
      point.input_capacitance[fall] = 25 * ff;
      result.grid.points[0][{slew, load}] = point;
    }
  auto capacitance = pin_capacitance(result, "A", 100 * ps, {});
  EXPECT_DOUBLE_EQ(capacitance.rise, 22 * ff);
  EXPECT_DOUBLE_EQ(capacitance.fall, 23 * ff);
  EXPECT_DOUBLE_EQ(capacitance.rise_high, 24 * ff);
  EXPECT_DOUBLE_EQ(capacitance.fall_high, 25 * ff);
}

TEST(PinCapacitance, EitherEdgeNotPositiveFails) {
  EXPECT_THROW(pin_capacitance(capacitance_result(22 * ff, 0), "A", 100 * ps, {}), snaq::Error);
  EXPECT_THROW(pin_capacitance(capacitance_result(0, 23 * ff), "A", 100 * ps, {}), snaq::Error);
  EXPECT_THROW(pin_capacitance(capacitance_result(-1 * ff, 23 * ff), "A", 100 * ps, {}), snaq::Error);
  EXPECT_THROW(pin_capacitance(capacitance_result(0, 0), "A", 100 * ps, {}), snaq::Error);
}

TEST(PinCapacitance, UnknownPinOrMissingPointFails) {
  EXPECT_THROW(pin_capacitance(capacitance_result(22 * ff, 23 * ff), "B", 100 * ps, {}), snaq::Error);
  auto holed = capacitance_result(22 * ff, 23 * ff);
  holed.grid.points[0].erase({1000 * ps, 100 * ff});
  auto message = error_of([&] { pin_capacitance(holed, "A", 100 * ps, {}); });
  EXPECT_NE(message.find("sg13g2_inv_8 pin A"), std::string::npos) << message;
  EXPECT_NE(message.find("1 ns, 0.1 pF"), std::string::npos) << message;
}

// mux2_1's S has two states that move the output (A0 low with A1 high, and the other
// way) and two held ones. Every figure differs, so a state left out or counted twice shows.
TEST(PinCapacitance, MeanOverSwitchingAndHeldStates) {
  Cell mux{"sg13g2_mux2_1", {"A0", "A1", "S"}, "X", Function::parse("(!S&A0)|(S&A1)")};
  CellResult result;
  result.cell = mux.name;
  result.states = side_states(mux);
  result.grid.slew = {10 * ps, 100 * ps};
  result.grid.load = {1 * ff, 10 * ff};
  result.grid.points.resize(result.states.size());
  double value = 1 * ff;
  for (size_t state = 0; state < result.states.size(); ++state)
    for (double slew : result.grid.slew)
      for (double load : result.grid.load) {
        Point point;
        point.input_capacitance[rise] = value += 1 * ff;
        point.input_capacitance[fall] = value + 0.5 * ff;
        result.grid.points[state][{slew, load}] = point;
      }
  std::vector<size_t> select;
  for (size_t state = 0; state < result.states.size(); ++state)
    if (result.states[state].pin == "S") select.push_back(state);
  ASSERT_EQ(select.size(), 2u);
  ASSERT_EQ(held_states(mux, "S").size(), 2u);

  // By hand: the two states' points at 100 ps and 1 fF, and the held figures 3 and 5 fF
  // rising, 4 and 7 fF falling
  auto at = [&](size_t state, double slew, double load, Transition edge) {
    return result.grid.points[state].at({slew, load}).input_capacitance[edge];
  };
  std::vector<std::array<double, 2>> held = {{3 * ff, 4 * ff}, {5 * ff, 7 * ff}};
  auto capacitance = pin_capacitance(result, "S", 100 * ps, held);
  EXPECT_DOUBLE_EQ(capacitance.rise, (at(select[0], 100 * ps, 1 * ff, rise) + at(select[1], 100 * ps, 1 * ff, rise) + 8 * ff) / 4);
  EXPECT_DOUBLE_EQ(capacitance.fall, (at(select[0], 100 * ps, 1 * ff, fall) + at(select[1], 100 * ps, 1 * ff, fall) + 11 * ff) / 4);

  // The range is the mean's over the grid, not a state's
  double low = 1e9, high = 0;
  for (double slew : result.grid.slew)
    for (double load : result.grid.load) {
      double mean = (at(select[0], slew, load, rise) + at(select[1], slew, load, rise) + 8 * ff) / 4;
      low = std::min(low, mean);
      high = std::max(high, mean);
    }
  EXPECT_DOUBLE_EQ(capacitance.rise_low, low);
  EXPECT_DOUBLE_EQ(capacitance.rise_high, high);
  EXPECT_LT(capacitance.rise_high - capacitance.rise_low, 4 * ff);

  // Held figures in the other order give the same mean
  auto swapped = pin_capacitance(result, "S", 100 * ps, {held[1], held[0]});
  EXPECT_DOUBLE_EQ(swapped.rise, capacitance.rise);
  EXPECT_DOUBLE_EQ(swapped.fall_high, capacitance.fall_high);
}

// Held states of each kind of cell, each with the pin low
TEST(HeldStates, ThoseWhereThePinMovesNoOutput) {
  Cell nand{"sg13g2_nand2_1", {"A", "B"}, "Y", Function::parse("!(A&B)")};
  auto nand_held = held_states(nand, "A");
  ASSERT_EQ(nand_held.size(), 1u);
  EXPECT_FALSE(nand_held[0].at("A"));
  EXPECT_FALSE(nand_held[0].at("B"));

  Cell xor_cell{"sg13g2_xor2_1", {"A", "B"}, "X", Function::parse("A^B")};
  EXPECT_TRUE(held_states(xor_cell, "A").empty());

  Cell a22oi{"sg13g2_a22oi_1", {"A1", "A2", "B1", "B2"}, "Y", Function::parse("!((A1&A2)|(B1&B2))")};
  auto held = held_states(a22oi, "A1");
  EXPECT_EQ(held.size(), 5u);
  EXPECT_EQ(held.size() + side_states(a22oi, "A1").size(), 8u);
  for (auto& vector : held) {
    EXPECT_FALSE(vector.at("A1"));
    EXPECT_TRUE(!vector.at("A2") || (vector.at("B1") && vector.at("B2")));
  }

  EXPECT_THROW(held_states(nand, "C"), snaq::Error);
}

// A grid whose slews lack the kit's middle one fails naming the cell, the pin and the slew
TEST(PinCapacitance, GridWithoutTheKitMiddleSlewFails) {
  auto result = capacitance_result(22 * ff, 23 * ff);
  result.grid.slew = {10 * ps, 1000 * ps};
  auto message = error_of([&] { pin_capacitance(result, "A", 100 * ps, {}); });
  EXPECT_NE(message.find("sg13g2_inv_8 pin A"), std::string::npos) << message;
  EXPECT_NE(message.find("middle slew 0.1 ns"), std::string::npos) << message;
}

// xor2_1's A with B low at fast and 1 fF. The energy window ends before the input ramp at
// both slews, with the falling input still at 0.53 V at the largest. A gate charge that
// stopped there gave 5.46 and 4.02 fF, where the whole swing gives 6.19 and 6.21 fF.
TEST(InputCapacitance, SlowRampTakesTheWholeSwing) {
  const std::filesystem::path source_root = SNAQ_SOURCE_DIR;
  auto cells = read_cells(source_root / "cells/cells.toml");
  auto corners = read_corners(source_root / "cells/corners.toml");
  auto& cell = find_cell(cells, "sg13g2_xor2_1");
  auto& corner = find_corner(corners, "fast");
  auto header = snaq::liberty::read_header(snaq::liberty::read_library(corner.kit_liberty()));

  Scratch scratch("snaq_capacitance");
  auto netlist = scratch.path() / "sg13g2_xor2_1.sp";
  snaq::write_file_atomic(
      netlist, snaq::netlist::write_fresh(snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell.name)));
  auto result = scratch.path() / "capacitance.json";

  auto work = [&](size_t, snaq::spice::Session& session) {
    Testbench bench(session, cell, corner, header.thresholds, netlist, source_root / "decks");
    auto state = side_states(cell, "A").front();
    nlohmann::json json = nlohmann::json::array();
    for (double slew : {0.3294e-9, 2.5074e-9}) {
      auto point = bench.arc(state, slew, 1 * ff, {1e-9, 1e-9});
      json.push_back({point.input_capacitance[rise], point.input_capacitance[fall]});
    }
    snaq::write_file_atomic(result, json.dump());
  };
  auto outcomes = snaq::spice::run_pool({"capacitance"}, 1, scratch.path() / "runs", work);
  ASSERT_TRUE(outcomes.at(0).ok) << outcomes.at(0).message;

  auto values = nlohmann::json::parse(snaq::read_file(result));
  for (auto edge : {rise, fall}) {
    double middle = values[0][static_cast<int>(edge)], slowest = values[1][static_cast<int>(edge)];
    EXPECT_GT(middle, 5 * ff);
    EXPECT_NEAR(slowest / middle, 1.0, 0.01) << "middle " << middle << " F, slowest " << slowest << " F";
  }
}

// First window

namespace {

// A point whose rise delay and slew give a settle time of delay + 5*slew
Point settling(double delay, double slew) {
  Point point;
  point.delay[rise] = delay;
  point.slew[rise] = slew;
  return point;
}

}  // namespace

TEST(FirstWindow, ThisStateAtThisLoadFromTheNearestSlew) {
  std::vector<std::map<PointKey, Point>> states(1);
  states[0][{100 * ps, 50 * ff}] = settling(100 * ps, 40 * ps);
  states[0][{400 * ps, 50 * ff}] = settling(300 * ps, 80 * ps);
  states[0][{200 * ps, 10 * ff}] = settling(50 * ps, 10 * ps);
  states[0][{200 * ps, 20 * ff}] = settling(60 * ps, 20 * ps);
  EXPECT_NEAR(first_window(states, 0, 200 * ps, 50 * ff, rise), 1.3 * 300 * ps, 1e-18);
  EXPECT_NEAR(first_window(states, 0, 300 * ps, 50 * ff, rise), 1.3 * 700 * ps, 1e-18);
}

// Points of another slew, below the load or not, and of this slew above it take no part
TEST(FirstWindow, ExtrapolatedAlongTheLoadBeforeAnotherState) {
  std::vector<std::map<PointKey, Point>> states(2);
  states[0][{200 * ps, 10 * ff}] = settling(50 * ps, 10 * ps);
  states[0][{200 * ps, 20 * ff}] = settling(60 * ps, 20 * ps);
  states[0][{200 * ps, 80 * ff}] = settling(700 * ps, 300 * ps);
  states[0][{400 * ps, 30 * ff}] = settling(400 * ps, 100 * ps);
  states[0][{100 * ps, 60 * ff}] = settling(500 * ps, 100 * ps);
  states[1][{200 * ps, 40 * ff}] = settling(900 * ps, 900 * ps);
  EXPECT_NEAR(first_window(states, 0, 200 * ps, 40 * ff, rise), 1.3 * 280 * ps, 1e-18);
}

TEST(FirstWindow, AnotherStateBeforeOneLoadScaled) {
  std::vector<std::map<PointKey, Point>> states(2);
  states[0][{200 * ps, 10 * ff}] = settling(50 * ps, 10 * ps);
  states[1][{200 * ps, 20 * ff}] = settling(100 * ps, 100 * ps);
  EXPECT_NEAR(first_window(states, 0, 200 * ps, 20 * ff, rise), 1.3 * 600 * ps, 1e-18);

  states[1].clear();
  EXPECT_NEAR(first_window(states, 0, 200 * ps, 20 * ff, rise), 1.3 * 200 * ps, 1e-18);
  EXPECT_NEAR(first_window(states, 0, 200 * ps, 100 * ff, rise), 1.3 * 400 * ps, 1e-18);
}

TEST(FirstWindow, NothingRunYetAndTheFloor) {
  std::vector<std::map<PointKey, Point>> states(1);
  EXPECT_NEAR(first_window(states, 0, 200 * ps, 20 * ff, rise), 1.3 * 300 * ps, 1e-18);
  states[0][{200 * ps, 20 * ff}] = settling(10 * ps, 2 * ps);
  EXPECT_NEAR(first_window(states, 0, 100 * ps, 20 * ff, rise), 200 * ps, 1e-18);
}

// Window from an expected delay and edge

TEST(ExpectedWindow, EnergyWindowLessTheLeadWithItsMargin) {
  // 1.1 * (300 + 4 * 100) - 150 = 620 ps
  EXPECT_NEAR(expected_window(300 * ps, 100 * ps, 150 * ps), 620 * ps, 1e-18);
  // A negative delay counts as none
  EXPECT_NEAR(expected_window(-50 * ps, 100 * ps, 150 * ps), 290 * ps, 1e-18);
}

TEST(ExpectedWindow, FloorJustAboveAndJustBelow) {
  // 1.1 * (100 + 4 * 30) - 41 = 201 ps, and 2 ps more of lead falls to the floor of 200 ps
  EXPECT_NEAR(expected_window(100 * ps, 30 * ps, 41 * ps), 201 * ps, 1e-18);
  EXPECT_NEAR(expected_window(100 * ps, 30 * ps, 43 * ps), 200 * ps, 1e-18);
}

TEST(TimingWindow, DelayAndOneEdgeLessTheLead) {
  // 1.1 * (800 + 500) - 300 = 1130 ps
  EXPECT_NEAR(timing_window(800 * ps, 500 * ps, 300 * ps), 1130 * ps, 1e-18);
  EXPECT_NEAR(timing_window(100 * ps, 50 * ps, 100 * ps), 200 * ps, 1e-18);
}

// A straight ramp after its delay threshold, where the two thresholds differ
TEST(EdgeAfterThreshold, RampRisingAndFallingAtUnequalThresholds) {
  Thresholds thresholds;
  thresholds.input_rise = 40;
  thresholds.input_fall = 70;
  thresholds.slew_lower_rise = thresholds.slew_lower_fall = 20;
  thresholds.slew_upper_rise = thresholds.slew_upper_fall = 80;
  thresholds.slew_derate = 1;
  // A 60 ps slew is a 100 ps ramp. Rising, 40 % is reached after 40 ps; falling from
  // the rail, 70 % is reached after 30 ps.
  EXPECT_NEAR(thresholds.edge_after_threshold(60 * ps, true), 60 * ps, 1e-18);
  EXPECT_NEAR(thresholds.edge_after_threshold(60 * ps, false), 70 * ps, 1e-18);
}
