#include <cmath>
#include <filesystem>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/cells.h"
#include "formats/columns.h"
#include "formats/files.h"
#include "netlist/netlist.h"
#include "report/closed_form.h"
#include "report/plot.h"
#include "error_text.h"
#include "report_cases.h"
#include "scratch.h"
#include "text.h"

namespace fs = std::filesystem;
using namespace report_cases;
using snaq::report::CornerFit;
using snaq::report::PathDevice;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;
const fs::path cases = source_root / "tests/cases/closed_form";

snaq::report::Sweep synthetic_sweep(double k, double n, double vth, double vdd) {
  snaq::report::Sweep sweep;
  for (int step = 0; step * 0.005 <= vdd + 1e-9; ++step) {
    double gate = step * 0.005;
    sweep.gate.push_back(gate);
    sweep.current.push_back(gate > vth ? k * std::pow(gate - vth, n) : 1e-12);
  }
  return sweep;
}

CornerFit made_up_fit() {
  CornerFit fit;
  fit.corner = "slow";
  fit.vdd = 1.08;
  fit.nmos = {3.4e-4, 1.5, 0.42, 0.54, 1.08, 0};
  fit.pmos = {2.7e-4, 1.9, 0.38, 0.54, 1.08, 0};
  return fit;
}

// Equation 4 for one device alone, in percent
double single_term(const CornerFit& fit, const std::string& type, double millivolts) {
  auto& law = fit.of(type);
  return 100 * law.n * millivolts * 1e-3 / (fit.vdd - law.vth);
}

std::map<std::string, std::map<std::string, snaq::report::Shift>> test_shifts() {
  return snaq::report::parse_shifts(snaq::read_file(cases / "shifts.csv"), "shifts.csv");
}

snaq::netlist::Subckt fresh_netlist(const std::string& cell) {
  auto text = snaq::netlist::write_fresh(snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell));
  return snaq::netlist::parse_subckt(text, cell, "fresh " + cell);
}

const snaq::liberty::Index small_index{{0.1, 0.3, 0.9}, {0.01, 0.05, 0.2}};

CellResult flat_result(const Cell& cell, const std::string& state, double picoseconds) {
  return result_of(cell, state, small_index.slew, small_index.load, nanoseconds_and_picofarads(),
                   [=](size_t, Transition, double, double) { return picoseconds * 1e-12; });
}

const snaq::report::Estimate& find_estimate(const std::vector<snaq::report::Estimate>& estimates,
                                            const std::string& pin, const std::string& when,
                                            const std::string& table) {
  for (auto& estimate : estimates)
    if (estimate.pin == pin && estimate.when == when && estimate.table == table) return estimate;
  throw std::runtime_error("no estimate for " + pin + " " + when + " " + table);
}

}  // namespace

// Fit of the law itself

TEST(AlphaPowerFit, RecoversSyntheticCurves) {
  for (auto [n, vth] : {std::pair{1.35, 0.38}, std::pair{1.9, 0.3}, std::pair{1.2, 0.45}}) {
    auto fit = snaq::report::fit_alpha_power(synthetic_sweep(3e-4, n, vth, 1.08), 0.54, 1.08, "synthetic");
    EXPECT_NEAR(fit.n, n, 0.01 * n);
    EXPECT_NEAR(fit.vth, vth, 0.01 * vth);
    EXPECT_NEAR(fit.k, 3e-4, 0.01 * 3e-4);
    EXPECT_LT(fit.worst_error, 1e-3);
    EXPECT_DOUBLE_EQ(fit.low, 0.54);
    EXPECT_DOUBLE_EQ(fit.high, 1.08);
  }
}

TEST(AlphaPowerFit, FailsOnTooFewPointsOrANonPositiveCurrent) {
  auto sweep = synthetic_sweep(3e-4, 1.35, 0.38, 1.08);
  EXPECT_NE(error_of([&] { snaq::report::fit_alpha_power(sweep, 1.04, 1.08, "nmos here"); }).find("nmos here: 9 points"),
            std::string::npos);
  EXPECT_EQ(error_of([&] { snaq::report::fit_alpha_power(sweep, 1.035, 1.08, "nmos here"); }), "");

  auto negative = sweep;
  negative.current[150] = -1e-6;
  auto message = error_of([&] { snaq::report::fit_alpha_power(negative, 0.54, 1.08, "pmos there"); });
  EXPECT_NE(message.find("pmos there: the current at 0.7500 V"), std::string::npos) << message;

  auto short_current = sweep;
  short_current.current.pop_back();
  EXPECT_NE(error_of([&] { snaq::report::fit_alpha_power(short_current, 0.54, 1.08, "cut"); }).find("cut"),
            std::string::npos);

  EXPECT_NE(error_of([&] { snaq::report::fit_alpha_power({}, 0.54, 1.08, "empty"); }).find("empty: 0 points"),
            std::string::npos);
}

// A flat current has no threshold, so the search runs to its edge
TEST(AlphaPowerFit, FailsWhereTheFitEndsOnTheEdgeOfItsSearch) {
  snaq::report::Sweep flat;
  for (int step = 0; step <= 216; ++step) {
    flat.gate.push_back(step * 0.005);
    flat.current.push_back(1e-4);
  }
  auto message = error_of([&] { snaq::report::fit_alpha_power(flat, 0.54, 1.08, "flat"); });
  EXPECT_NE(message.find("flat: the fitted"), std::string::npos) << message;
  EXPECT_NE(message.find("edge of its search"), std::string::npos) << message;
}

// Exactly 1e-3 inside either end is a fit, and the next double towards the end is not
TEST(AlphaPowerFit, NOnTheEdgeOfItsSearchAtItsLimits) {
  using snaq::report::least_n;
  using snaq::report::most_n;
  using snaq::report::n_on_search_edge;
  double low = least_n + 1e-3, high = most_n - 1e-3;
  EXPECT_FALSE(n_on_search_edge(low));
  EXPECT_FALSE(n_on_search_edge(high));
  EXPECT_FALSE(n_on_search_edge(1.5));
  EXPECT_TRUE(n_on_search_edge(std::nextafter(low, least_n)));
  EXPECT_TRUE(n_on_search_edge(std::nextafter(high, most_n)));
  EXPECT_TRUE(n_on_search_edge(least_n));
  EXPECT_TRUE(n_on_search_edge(most_n));
}

// The kit's devices through decks/iv.sp, run once for the suite

class KitFit : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    scratch = std::make_unique<Scratch>("snaq_iv");
    auto corners = snaq::characterise::read_corners(source_root / "cells/corners.toml");
    auto& corner = snaq::characterise::find_corner(corners, "slow");
    try {
      sweeps = snaq::report::run_sweeps(corner, source_root / "decks", scratch->path() / "runs");
      fit = snaq::report::fit_corner(corner, *sweeps);
    } catch (const snaq::Error& error) {
      failure = error.what();
    }
  }
  static void TearDownTestSuite() { scratch.reset(); }

  void SetUp() override { ASSERT_TRUE(fit) << failure; }

  static inline std::unique_ptr<Scratch> scratch;
  static inline std::optional<snaq::report::Sweeps> sweeps;
  static inline std::optional<CornerFit> fit;
  static inline std::string failure;
};

// The first run of this test gave nmos n = 1.841 and Vth = 0.422 V, pmos n = 1.904 and
// Vth = 0.384 V, over 0.54 to 1.08 V at slow (mos_ss, 125 C, 1.08 V), with a worst fit
// error of 17 % and 8 % at the low end of the range. The local exponent of these
// devices falls from about 3 at VDD/2 to about 1.4 at VDD, so n sits above the 1.2 to
// 1.6 usual for short channels at full velocity saturation.
TEST_F(KitFit, SlowGivesAPlausibleLawForBothTypes) {
  for (auto* law : {&fit->nmos, &fit->pmos}) {
    EXPECT_GT(law->n, 1.3);
    EXPECT_LT(law->n, 2.3);
    EXPECT_GT(law->vth, 0.25);
    EXPECT_LT(law->vth, 0.55);
    EXPECT_GT(law->k, 0);
    EXPECT_LT(law->worst_error, 0.25);
    EXPECT_DOUBLE_EQ(law->low, 0.54);
    EXPECT_DOUBLE_EQ(law->high, 1.08);
  }
  EXPECT_EQ(fit->corner, "slow");
  EXPECT_DOUBLE_EQ(fit->vdd, 1.08);

  // Both sweeps run from 0 to VDD in 5 mV steps, with the current rising
  for (auto* sweep : {&sweeps->nmos, &sweeps->pmos}) {
    ASSERT_EQ(sweep->gate.size(), 217u);
    EXPECT_NEAR(sweep->gate.front(), 0, 1e-9);
    EXPECT_NEAR(sweep->gate.back(), 1.08, 1e-9);
    EXPECT_GT(sweep->current.back(), 1000 * sweep->current.front());
  }
}

// inv_8's rise under hot10y is XP0 alone, and its fall XN0 alone
TEST_F(KitFit, InverterEstimateIsEquationFourByHand) {
  auto cell = inverter();
  auto shifts = test_shifts();
  auto estimates = snaq::report::cell_estimates(cell, flat_result(cell, "slow", 100),
                                                flat_result(cell, "slow_hot10y", 115), small_index,
                                                nanoseconds_and_picofarads(), fresh_netlist(cell.name),
                                                shifts.at(cell.name), *fit, {});
  ASSERT_EQ(estimates.size(), 2u);

  double rise = 100 * fit->pmos.n * 0.0655187 / (1.08 - fit->pmos.vth);
  double fall = 100 * fit->nmos.n * 0.0238371 / (1.08 - fit->nmos.vth);
  auto& rising = find_estimate(estimates, "A", "default", "cell_rise");
  auto& falling = find_estimate(estimates, "A", "default", "cell_fall");
  EXPECT_NEAR(rising.estimate_percent, rise, 0.01 * rise);
  EXPECT_NEAR(falling.estimate_percent, fall, 0.01 * fall);
  EXPECT_EQ(rising.devices, "XP0");
  EXPECT_EQ(falling.devices, "XN0");
  EXPECT_NEAR(rising.simulated_percent, 15, 1e-9);
  EXPECT_NEAR(falling.simulated_percent, 15, 1e-9);
}

// Weighting of the path

TEST(PathEstimate, EqualDevicesInSeriesGiveTheirMean) {
  auto fit = made_up_fit();
  PathDevice device{"XP0", "pmos", {1.12e-6, 130e-9}, 60};
  double one = snaq::report::path_estimate({device}, fit, "one");
  EXPECT_NEAR(one, single_term(fit, "pmos", 60), 1e-12);
  auto second = device, third = device;
  second.name = "XP1";
  third.name = "XP2";
  EXPECT_NEAR(snaq::report::path_estimate({device, second}, fit, "two"), one, 1e-12);
  EXPECT_NEAR(snaq::report::path_estimate({device, second, third}, fit, "three"), one, 1e-12);
}

// A device twice as wide has half the resistance, so its term weighs half as much
TEST(PathEstimate, UnequalDevicesInBothOrders) {
  auto fit = made_up_fit();
  PathDevice narrow{"XP0", "pmos", {1e-6, 130e-9}, 60};
  PathDevice wide{"XP1", "pmos", {2e-6, 130e-9}, 30};
  double expected = single_term(fit, "pmos", 2.0 / 3 * 60 + 1.0 / 3 * 30);
  EXPECT_NEAR(snaq::report::path_estimate({narrow, wide}, fit, "path"), expected, 1e-9 * expected);
  EXPECT_NEAR(snaq::report::path_estimate({wide, narrow}, fit, "path"), expected, 1e-9 * expected);

  // Equal sizes with unequal shifts, and one device of each type
  PathDevice other{"XN0", "nmos", {1e-6, 130e-9}, 20};
  double mixed = (single_term(fit, "pmos", 60) + single_term(fit, "nmos", 20)) / 2;
  EXPECT_NEAR(snaq::report::path_estimate({narrow, other}, fit, "mixed"), mixed, 1e-9 * mixed);
  EXPECT_NEAR(snaq::report::path_estimate({other, narrow}, fit, "mixed"), mixed, 1e-9 * mixed);

  // A longer channel weighs more, as a narrower one does
  PathDevice longer{"XP2", "pmos", {1e-6, 260e-9}, 30};
  double by_length = single_term(fit, "pmos", 1.0 / 3 * 60 + 2.0 / 3 * 30);
  EXPECT_NEAR(snaq::report::path_estimate({narrow, longer}, fit, "long"), by_length, 1e-9 * by_length);
  EXPECT_NEAR(snaq::report::path_estimate({longer, narrow}, fit, "long"), by_length, 1e-9 * by_length);
}

TEST(PathEstimate, EmptyPathOrUnknownTypeFails) {
  auto fit = made_up_fit();
  EXPECT_NE(error_of([&] { snaq::report::path_estimate({}, fit, "cell/A/default/cell_rise"); })
                .find("cell/A/default/cell_rise: the switching path has no device"),
            std::string::npos);
  PathDevice odd{"XQ0", "bjt", {1e-6, 130e-9}, 10};
  EXPECT_NE(error_of([&] { snaq::report::path_estimate({odd}, fit, "here"); }).find("'bjt'"), std::string::npos);
}

// Review row 9: nor3_2's three-high stack and inv_8 agree at equal shifts
TEST(CellEstimates, ThreeHighStackAgreesWithTheInverterAtEqualShifts) {
  auto fit = made_up_fit();
  auto shifts = test_shifts();
  auto inverter_rows = snaq::report::cell_estimates(inverter(), flat_result(inverter(), "slow", 100),
                                                    flat_result(inverter(), "slow_hot10y", 110), small_index,
                                                    nanoseconds_and_picofarads(), fresh_netlist("sg13g2_inv_8"),
                                                    shifts.at("sg13g2_inv_8"), fit, {});
  auto stack_rows = snaq::report::cell_estimates(nor3(), flat_result(nor3(), "slow", 100),
                                                 flat_result(nor3(), "slow_hot10y", 120), small_index,
                                                 nanoseconds_and_picofarads(), fresh_netlist("sg13g2_nor3_2"),
                                                 shifts.at("sg13g2_nor3_2"), fit, {});
  double inverter_rise = find_estimate(inverter_rows, "A", "default", "cell_rise").estimate_percent;
  ASSERT_EQ(stack_rows.size(), 6u);
  for (auto& pin : {"A", "B", "C"}) {
    auto& rise = find_estimate(stack_rows, pin, "default", "cell_rise");
    EXPECT_EQ(rise.devices, "XP2 XP1 XP0");
    EXPECT_NEAR(rise.estimate_percent, inverter_rise, 1e-9 * inverter_rise);
    EXPECT_NEAR(rise.simulated_percent, 20, 1e-9);
  }
}

TEST(CellEstimates, PathDeviceWithoutAShiftFailsNamingIt) {
  auto shifts = test_shifts().at("sg13g2_nor3_2");
  shifts.erase("XP1");
  auto message = error_of([&] {
    snaq::report::cell_estimates(nor3(), flat_result(nor3(), "slow", 100), flat_result(nor3(), "slow_hot10y", 110),
                                 small_index, nanoseconds_and_picofarads(), fresh_netlist("sg13g2_nor3_2"), shifts,
                                 made_up_fit(), {});
  });
  EXPECT_NE(message.find("sg13g2_nor3_2 XP1: no shift"), std::string::npos) << message;
}

TEST(CellEstimates, ShiftOfTheWrongTypeFails) {
  auto shifts = test_shifts().at("sg13g2_inv_8");
  shifts["XP0"].type = "nmos";
  auto message = error_of([&] {
    snaq::report::cell_estimates(inverter(), flat_result(inverter(), "slow", 100),
                                 flat_result(inverter(), "slow_hot10y", 110), small_index,
                                 nanoseconds_and_picofarads(), fresh_netlist("sg13g2_inv_8"), shifts, made_up_fit(),
                                 {});
  });
  EXPECT_NE(message.find("sg13g2_inv_8 XP0"), std::string::npos) << message;
}

// xor2_1's A rise runs through net1 under !B and straight through XP2 under B
TEST(CellEstimates, DefaultArcTakesTheSlowerFreshStateInBothOrders) {
  auto cell = xor2();
  auto shifts = test_shifts().at(cell.name);
  auto states = snaq::characterise::side_states(cell);
  for (std::string slow : {"!B", "B"}) {
    auto delay = [&](size_t state, Transition, double, double) {
      bool slower = states[state].pin == "A" && states[state].when() == slow;
      return (slower ? 130 : 100) * 1e-12;
    };
    auto fresh = result_of(cell, "slow", small_index.slew, small_index.load, nanoseconds_and_picofarads(), delay);
    auto aged = result_of(cell, "slow_hot10y", small_index.slew, small_index.load, nanoseconds_and_picofarads(),
                          [&](size_t state, Transition edge, double slew, double load) {
                            return 1.1 * delay(state, edge, slew, load);
                          });
    auto estimates = snaq::report::cell_estimates(cell, fresh, aged, small_index, nanoseconds_and_picofarads(),
                                                  fresh_netlist(cell.name), shifts, made_up_fit(), {});
    auto& chosen = find_estimate(estimates, "A", "default", "cell_rise");
    auto& own = find_estimate(estimates, "A", slow, "cell_rise");
    EXPECT_EQ(chosen.state, slow);
    EXPECT_EQ(chosen.devices, own.devices);
    EXPECT_DOUBLE_EQ(chosen.estimate_percent, own.estimate_percent);
    EXPECT_NEAR(chosen.simulated_percent, 10, 1e-9);
  }
  auto estimates = snaq::report::cell_estimates(cell, flat_result(cell, "slow", 100),
                                                flat_result(cell, "slow_hot10y", 110), small_index,
                                                nanoseconds_and_picofarads(), fresh_netlist(cell.name), shifts,
                                                made_up_fit(), {});
  EXPECT_EQ(find_estimate(estimates, "A", "!B", "cell_rise").devices, "XN0 XP4 XP3");
  EXPECT_EQ(find_estimate(estimates, "A", "B", "cell_rise").devices, "XP2 XP3");
}

TEST(CellEstimates, LeftOutPinHasNoRows) {
  auto estimates = snaq::report::cell_estimates(nor3(), flat_result(nor3(), "slow", 100),
                                                flat_result(nor3(), "slow_hot10y", 110), small_index,
                                                nanoseconds_and_picofarads(), fresh_netlist("sg13g2_nor3_2"),
                                                test_shifts().at("sg13g2_nor3_2"), made_up_fit(), {"B"});
  EXPECT_EQ(estimates.size(), 4u);
  for (auto& estimate : estimates) EXPECT_NE(estimate.pin, "B");
}

// Devices that pull each stage

TEST(ConductingDevices, StackAndParallelPairOnTheWay) {
  auto a22oi = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_a22oi_1");
  snaq::characterise::SideState both_low{"A1", {{"A2", true}, {"B1", false}, {"B2", false}}, false};
  auto paths = snaq::report::switching_paths(a22oi, "A1", false, "Y", true);
  ASSERT_EQ(paths.size(), 1u);
  EXPECT_EQ(snaq::report::conducting_devices(a22oi, both_low, false, paths[0]),
            (std::vector<std::string>{"XP1", "XP3", "XP0"}));

  snaq::characterise::SideState one_low{"A1", {{"A2", true}, {"B1", true}, {"B2", false}}, false};
  EXPECT_EQ(snaq::report::conducting_devices(a22oi, one_low, false, paths[0]),
            (std::vector<std::string>{"XP3", "XP0"}));
}

TEST(ConductingDevices, PathThatDoesNotSwitchFails) {
  auto xor2 = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_xor2_1");
  snaq::characterise::SideState high{"A", {{"B", true}}, false};
  int tried = 0;
  for (auto& path : snaq::report::switching_paths(xor2, "A", true, "X", true)) {
    if (path.size() != 2) continue;
    ++tried;
    auto message = error_of([&] { snaq::report::conducting_devices(xor2, high, true, path); });
    EXPECT_NE(message.find("sg13g2_xor2_1: the path net1 falls, X rises from A does not switch under B"),
              std::string::npos)
        << message;
  }
  EXPECT_EQ(tried, 1);
}

// Sizes from instance lines

TEST(DeviceSize, SuffixesMultiplierAndFingers) {
  auto size = snaq::report::device_size(
      "XP0 Y A VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1",
      "inv_8 XP0");
  EXPECT_NEAR(size.width, 8.96e-6, 1e-18);
  EXPECT_NEAR(size.length, 130e-9, 1e-20);

  size = snaq::report::device_size("XN0 Y A VSS VSS sg13_lv_nmos W=740n L=0.13U m=2", "here");
  EXPECT_NEAR(size.width, 1.48e-6, 1e-18);
  EXPECT_NEAR(size.length, 130e-9, 1e-20);

  size = snaq::report::device_size("XN0 Y A VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7", "here");
  EXPECT_NEAR(size.width, 740e-9, 1e-20);
  EXPECT_NEAR(size.length, 130e-9, 1e-20);

  EXPECT_DOUBLE_EQ(snaq::report::spice_number("2meg", "here"), 2e6);
  EXPECT_DOUBLE_EQ(snaq::report::spice_number("3f", "here"), 3e-15);
  EXPECT_DOUBLE_EQ(snaq::report::spice_number("1.5p", "here"), 1.5e-12);
}

TEST(DeviceSize, GarbledOrMissingFieldsFailNamingThem) {
  auto fails = [](const std::string& line, const std::string& expected) {
    auto message = error_of([&] { snaq::report::device_size(line, "nor3_2 XP1"); });
    EXPECT_NE(message.find(expected), std::string::npos) << line << ": " << message;
  };
  fails("XP1 net2 B net3 VDD sg13_lv_pmos w=2.24x l=130n", "nor3_2 XP1 w: '2.24x' is not a SPICE number");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos w=2.24u l=", "'l=' is not a name=value parameter");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos w=2.24u l=13O.00n", "'13O.00n' is not a SPICE number");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos w=2.24u", "nor3_2 XP1: the instance has no l=");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos l=130n ng=2", "nor3_2 XP1: the instance has no w=");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos w=2.24u l=130n 2", "'2' is not a name=value parameter");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos", "has no parameters");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos w=-2u l=130n", "w is -2u, and must be positive");
  fails("XP1 net2 B net3 VDD sg13_lv_pmos w=2u l=130n m=0", "m is 0, and must be positive");
}

TEST(DeviceSize, InstanceLineOfAMissingDeviceFails) {
  auto subckt = fresh_netlist("sg13g2_inv_8");
  EXPECT_TRUE(snaq::starts_with(snaq::report::instance_line(subckt, "XP0"), "XP0 Y A VDD VDD sg13_lv_pmos"));
  EXPECT_NE(error_of([&] { snaq::report::instance_line(subckt, "XP7"); }).find("sg13g2_inv_8 has no instance line for XP7"),
            std::string::npos);
}

// Median and worst

TEST(Spread, WorstByMagnitudeInBothOrders) {
  EXPECT_EQ(snaq::report::spread({1, -3, 2}).worst, 1u);
  EXPECT_EQ(snaq::report::spread({-3, 1, 2}).worst, 0u);
  EXPECT_EQ(snaq::report::spread({2, -2.01}).worst, 1u);
  EXPECT_EQ(snaq::report::spread({-2.01, 2}).worst, 0u);
  EXPECT_EQ(snaq::report::spread({2, -2}).worst, 0u);
  EXPECT_EQ(snaq::report::spread({-2, 2}).worst, 0u);
  EXPECT_DOUBLE_EQ(snaq::report::spread({5, 1, 3}).median, 3);
  EXPECT_DOUBLE_EQ(snaq::report::spread({4, 1, 3, 2}).median, 2.5);
  EXPECT_NE(error_of([] { snaq::report::spread({}); }), "");
}

// Written outputs

TEST(ClosedFormReport, CsvAndMarkdown) {
  snaq::report::ClosedForm report;
  report.first_line = "Generated by snaq plots --corner slow --profile hot10y";
  report.state = "slow_hot10y";
  report.fit = made_up_fit();
  report.estimates = {{"sg13g2_inv_8", "A", "default", "cell_rise", "", "XP0", 18, 15.5},
                      {"sg13g2_inv_8", "A", "default", "cell_fall", "", "XN0", 6.5, 5},
                      {"sg13g2_nor3_2", "A", "default", "cell_rise", "!B&!C", "XP2 XP1 XP0", 18, 21.5},
                      {"sg13g2_nor3_2", "B", "default", "cell_rise", "!A&!C", "XP2 XP1 XP0", 18, 21},
                      {"sg13g2_nor3_2", "C", "default", "cell_rise", "!A&!B", "XP2 XP1 XP0", 18, 20}};

  auto csv = snaq::report::closed_form_csv(report);
  auto rows = snaq::formats::read_csv(csv, snaq::formats::closed_form_columns(), "closed form");
  ASSERT_EQ(rows.size(), 5u);
  EXPECT_EQ(rows[2].at("cell"), "sg13g2_nor3_2");
  EXPECT_EQ(rows[2].at("estimate_pct"), "18.0000");
  EXPECT_EQ(rows[2].at("simulated_pct"), "21.5000");
  EXPECT_TRUE(snaq::starts_with(csv, "cell,pin,when,table,estimate_pct,simulated_pct\n"));

  auto markdown = snaq::report::closed_form_markdown(report);
  EXPECT_TRUE(snaq::starts_with(markdown, "<!-- Generated by snaq plots --corner slow --profile hot10y -->\n"));
  EXPECT_NE(markdown.find("between 0.54 and 1.08 V"), std::string::npos);
  EXPECT_NE(markdown.find("| nmos | 1.500 | 0.420 |"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("| pmos | 1.900 | 0.380 |"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("| sg13g2_inv_8 | 2 | +2.00 | +2.50 | A default cell_rise | XP0 |"), std::string::npos)
      << markdown;
  EXPECT_NE(markdown.find("| sg13g2_nor3_2 | 3 | -3.00 | -3.50 | A default cell_rise | XP2 XP1 XP0 |"),
            std::string::npos)
      << markdown;
  EXPECT_NE(markdown.find("| all cells | 5 | -2.00 | -3.50 | sg13g2_nor3_2 A default cell_rise |"), std::string::npos)
      << markdown;
  EXPECT_NE(markdown.find("not applied again"), std::string::npos);

  report.estimates.clear();
  EXPECT_NE(error_of([&] { snaq::report::closed_form_markdown(report); }).find("no arcs"), std::string::npos);
}

TEST(ClosedFormPlot, DrawsAHandMadeTableTheSameTwice) {
  Scratch scratch("snaq_closed_form_plot");
  snaq::report::ClosedForm report;
  report.fit = made_up_fit();
  auto caption = snaq::report::closed_form_caption(report);
  EXPECT_EQ(caption.find('\''), std::string::npos);
  EXPECT_NE(caption.find("the activity factor of equation 4 is not applied again"), std::string::npos);

  std::vector<std::string> drawings;
  for (auto name : {"first.svg", "second.svg"}) {
    auto svg = scratch.path() / name;
    snaq::report::draw_svg(source_root / "plots/closed_form.gp",
                           {{"data", (cases / "slow_hot10y.csv").string()}, {"state", "slow_hot10y"},
                            {"caption", caption}},
                           svg, "generated by snaq plots from a hand-made table", scratch.path() / "gnuplot.log");
    drawings.push_back(snaq::read_file(svg));
  }
  EXPECT_EQ(drawings[0], drawings[1]);
  auto& text = drawings[0];
  EXPECT_TRUE(snaq::starts_with(text, "<!-- generated by snaq plots from a hand-made table -->\n"));
  EXPECT_NE(text.find("slow_hot10y"), std::string::npos);
  EXPECT_NE(text.find("y = x"), std::string::npos);
  EXPECT_NE(text.find("not applied again."), std::string::npos);
  EXPECT_NE(text.find("closed-form estimate (%)"), std::string::npos);
}
