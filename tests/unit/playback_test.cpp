#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "checks/checks.h"
#include "checks/playback.h"
#include "liberty/kit.h"
#include "liberty/writer.h"
#include "report_cases.h"
#include "scratch.h"
#include "written_inv8.h"
#include "text.h"

using namespace report_cases;
using snaq::characterise::Point;
using snaq::characterise::SideState;

namespace {

constexpr double ps = 1e-12;

const snaq::liberty::Index index_7{{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074},
                                   {0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6}};

double by_hand(double q11, double q21, double q12, double q22, double u, double v) {
  return q11 * (1 - u) * (1 - v) + q21 * u * (1 - v) + q12 * (1 - u) * v + q22 * u * v;
}

// Increase in ns at kit point (i, j); neither bilinear nor equal at any two corners
double increase_at(size_t i, size_t j) { return 0.001 * (i + 1) * (i + 1) + 0.0003 * std::pow(j + 2.0, 3) + 0.0001 * i * j; }

snaq::report::Derate inverter_derate() {
  snaq::report::Derate derate{nanoseconds_and_picofarads(), {}};
  for (auto table : {"cell_rise", "cell_fall"})
    for (size_t i = 0; i < 7; ++i)
      for (size_t j = 0; j < 7; ++j)
        derate.rows.push_back({"sg13g2_inv_8", "A", "default", table, index_7.slew[i], index_7.load[j], 0, 0,
                               increase_at(i, j)});
  return derate;
}

// Fresh and increase surfaces in ps that bilinear interpolation reproduces exactly,
// with slew in ns and load in pF
double fresh_ps(double slew, double load) { return 20 + 30 * slew + 400 * load + 100 * slew * load; }
double increase_ps(double slew, double load) { return 1 + 2 * slew + 10 * load + 5 * slew * load; }

// A fresh library written from a result with fresh_ps at every point, plus `offset`
// ps for each side state
struct FreshLibrary {
  Cell cell;
  snaq::liberty::Group library;

  explicit FreshLibrary(const Cell& written = inverter(), const std::vector<double>& offset = {}) : cell(written) {
    snaq::characterise::Corner corner{"slow", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"};
    auto header = snaq::liberty::read_header(snaq::liberty::read_library(corner.kit_liberty()));
    snaq::liberty::LibraryCell entry;
    entry.cell = &cell;
    entry.area = 1;
    entry.result = result_of(cell, "slow", index_7.slew, index_7.load, header.units,
                             [&](size_t state, Transition, double slew, double load) {
                               return (fresh_ps(slew * 1e9, load * 1e12) + (offset.empty() ? 0 : offset[state])) * ps;
                             });
    for (auto& pin : cell.inputs) entry.result.capacitance[pin] = {1e-15, 1e-15, 1e-15, 1e-15, 1e-15, 1e-15};
    for (auto& inputs : snaq::characterise::input_vectors(cell.inputs)) entry.result.leakage.push_back({inputs, 1e-9});
    library = snaq::liberty::parse(
        snaq::liberty::write_library("snaq_slow_1p08V_125C", "playback test", header, corner, {entry}), "fresh");
  }
};

// The derate file of the fresh library above, with the bilinear increase
snaq::report::Derate bilinear_derate() {
  auto derate = inverter_derate();
  for (auto& row : derate.rows) row.increase = increase_ps(row.slew, row.load) * 1e-3;
  return derate;
}

}  // namespace

TEST(PlaybackBound, FivePercentAbove2ps) {
  EXPECT_TRUE(snaq::checks::within_playback_bound(104.9 * ps, 100 * ps));
  EXPECT_FALSE(snaq::checks::within_playback_bound(105.1 * ps, 100 * ps));
  EXPECT_TRUE(snaq::checks::within_playback_bound(95.1 * ps, 100 * ps));
  EXPECT_FALSE(snaq::checks::within_playback_bound(94.9 * ps, 100 * ps));
}

TEST(PlaybackBound, TwoPicosecondsBelow40ps) {
  EXPECT_TRUE(snaq::checks::within_playback_bound(21.9 * ps, 20 * ps));
  EXPECT_FALSE(snaq::checks::within_playback_bound(22.1 * ps, 20 * ps));
  EXPECT_TRUE(snaq::checks::within_playback_bound(18.1 * ps, 20 * ps));
  EXPECT_FALSE(snaq::checks::within_playback_bound(17.9 * ps, 20 * ps));
}

TEST(PlaybackPoints, ThirdOfSlewAndTwoThirdsOfLoadInThreeIntervals) {
  auto points = snaq::checks::playback_points(index_7.slew, index_7.load);
  ASSERT_EQ(points.size(), 3u);
  EXPECT_NEAR(points[0].first, 0.0966 + (0.174 - 0.0966) / 3, 1e-12);
  EXPECT_NEAR(points[0].second, 0.0468 + 2 * (0.078 - 0.0468) / 3, 1e-12);
  EXPECT_NEAR(points[1].first, 0.3294 + (0.6408 - 0.3294) / 3, 1e-12);
  EXPECT_NEAR(points[1].second, 0.1296 + 2 * (0.216 - 0.1296) / 3, 1e-12);
  EXPECT_NEAR(points[2].first, 1.263 + (2.5074 - 1.263) / 3, 1e-12);
  EXPECT_NEAR(points[2].second, 0.36 + 2 * (0.6 - 0.36) / 3, 1e-12);
  EXPECT_THROW(snaq::checks::playback_points({0.1, 0.2, 0.3, 0.4}, index_7.load), snaq::Error);
}

TEST(PlaybackIncrease, OffTheGridInBothAxes) {
  auto table = snaq::report::increase_table(inverter_derate(), "sg13g2_inv_8", "A", "default", "cell_rise");
  auto point = snaq::checks::playback_points(index_7.slew, index_7.load)[0];
  EXPECT_NEAR(table.lookup(point.first, point.second),
              by_hand(increase_at(1, 1), increase_at(2, 1), increase_at(1, 2), increase_at(2, 2), 1.0 / 3, 2.0 / 3),
              1e-12);
}

TEST(PlaybackIncrease, LastIntervalOfBothAxes) {
  auto table = snaq::report::increase_table(inverter_derate(), "sg13g2_inv_8", "A", "default", "cell_fall");
  auto point = snaq::checks::playback_points(index_7.slew, index_7.load)[2];
  EXPECT_NEAR(table.lookup(point.first, point.second),
              by_hand(increase_at(5, 5), increase_at(6, 5), increase_at(5, 6), increase_at(6, 6), 1.0 / 3, 2.0 / 3),
              1e-12);
}

TEST(PlaybackIncrease, AddsToTheFreshLookup) {
  snaq::characterise::Table fresh;
  fresh.index1 = {0.1, 0.4, 1.0};
  fresh.index2 = {0.001, 0.01, 0.05};
  fresh.values = {{0.01, 0.025, 0.07}, {0.0175, 0.03, 0.095}, {0.04, 0.0625, 0.15}};
  auto increase = snaq::report::increase_table(inverter_derate(), "sg13g2_inv_8", "A", "default", "cell_rise");
  double u = (0.7 - 0.4) / 0.6, v = (0.03 - 0.01) / 0.04;
  double expected = by_hand(0.03, 0.0625, 0.095, 0.15, u, v) + increase.lookup(0.7, 0.03);
  EXPECT_NEAR(snaq::checks::playback_delay(fresh, increase, 0.7, 0.03, 1e-9), expected * 1e-9, 1e-21);
}

TEST(Playback, DirectRunsThatMatchPass) {
  FreshLibrary fresh;
  auto direct = [](const SideState&, double slew, double load) {
    Point point;
    for (auto edge : {snaq::characterise::rise, snaq::characterise::fall})
      point.delay[edge] = (fresh_ps(slew * 1e9, load * 1e12) + increase_ps(slew * 1e9, load * 1e12)) * ps;
    return point;
  };
  auto comparisons = snaq::checks::playback_comparisons(inverter(), bilinear_derate(), fresh.library, direct);
  ASSERT_EQ(comparisons.size(), 6u) << "two edges at three points";
  for (auto& comparison : comparisons) {
    EXPECT_TRUE(comparison.pass) << comparison.item;
    EXPECT_NEAR(comparison.value, comparison.reference, 1e-5 * comparison.reference) << comparison.item;
  }
  EXPECT_EQ(comparisons[0].key.substr(0, 42), "playback:sg13g2_inv_8/A/default/cell_rise/");
}

TEST(Playback, PointTheDirectRunCannotMeasureFails) {
  FreshLibrary fresh;
  auto direct = [](const SideState&, double slew, double load) {
    if (slew > 1.5e-9) throw snaq::Error("no falling crossing of 0.54 V between 0.02 and 1.5 ns");
    Point point;
    for (auto edge : {snaq::characterise::rise, snaq::characterise::fall})
      point.delay[edge] = (fresh_ps(slew * 1e9, load * 1e12) + increase_ps(slew * 1e9, load * 1e12)) * ps;
    return point;
  };
  auto comparisons = snaq::checks::playback_comparisons(inverter(), bilinear_derate(), fresh.library, direct);
  ASSERT_EQ(comparisons.size(), 6u);
  int failed = 0;
  for (auto& comparison : comparisons)
    if (!comparison.pass) {
      ++failed;
      EXPECT_NE(comparison.item.find("no falling crossing"), std::string::npos) << comparison.item;
    }
  EXPECT_EQ(failed, 2) << "both edges at the last interval";
}

TEST(Playback, SixPercentOffFails) {
  FreshLibrary fresh;
  auto direct = [](const SideState&, double slew, double load) {
    Point point;
    for (auto edge : {snaq::characterise::rise, snaq::characterise::fall})
      point.delay[edge] = 1.06 * (fresh_ps(slew * 1e9, load * 1e12) + increase_ps(slew * 1e9, load * 1e12)) * ps;
    return point;
  };
  auto comparisons = snaq::checks::playback_comparisons(inverter(), bilinear_derate(), fresh.library, direct);
  ASSERT_EQ(comparisons.size(), 6u);
  int failed = 0;
  for (auto& comparison : comparisons) failed += comparison.pass ? 0 : 1;
  EXPECT_EQ(failed, 6) << "every point is above 33 ps, where 6 % is more than 2 ps";
}

// xor2 has two side states per pin, 5 ps apart in the fresh library, so a state arc
// played back from the default group or against the other state's run misses by 5 ps
TEST(Playback, StateArcsUseTheirOwnGroupAndRun) {
  std::vector<double> offset = {0, 5, 10, 15};
  FreshLibrary fresh(xor2(), offset);
  auto states = snaq::characterise::side_states(xor2());
  snaq::report::Derate derate{nanoseconds_and_picofarads(), {}};
  for (auto& pin : xor2().inputs)
    for (auto when : {std::string("default"), std::string("!") + (pin == "A" ? "B" : "A"), pin == "A" ? std::string("B") : std::string("A")})
      for (auto table : {"cell_rise", "cell_fall"})
        for (double slew : index_7.slew)
          for (double load : index_7.load)
            derate.rows.push_back({"sg13g2_xor2_1", pin, when, table, slew, load, 0, 0, increase_ps(slew, load) * 1e-3});

  auto direct = [&](const SideState& state, double slew, double load) {
    size_t position = 0;
    while (states[position].key() != state.key()) ++position;
    Point point;
    for (auto edge : {snaq::characterise::rise, snaq::characterise::fall})
      point.delay[edge] =
          (fresh_ps(slew * 1e9, load * 1e12) + offset[position] + increase_ps(slew * 1e9, load * 1e12)) * ps;
    return point;
  };
  auto comparisons = snaq::checks::playback_comparisons(xor2(), derate, fresh.library, direct);
  ASSERT_EQ(comparisons.size(), 36u) << "two pins, three groups, two edges, three points";
  for (auto& comparison : comparisons) {
    EXPECT_TRUE(comparison.pass) << comparison.item;
    EXPECT_NEAR(comparison.value, comparison.reference, 1e-5 * comparison.reference) << comparison.item;
  }
}

TEST(Playback, CellWithoutDerateRowsFails) {
  FreshLibrary fresh;
  auto direct = [](const SideState&, double, double) { return Point{}; };
  EXPECT_THROW(snaq::checks::playback_comparisons(nor3(), bilinear_derate(), fresh.library, direct), snaq::Error);
}

TEST(FindingsCheck, DefaultArcTakesTheSlowestStateOfEachRun) {
  auto states = snaq::characterise::side_states(xor2(), "A");
  ASSERT_EQ(states.size(), 2u);
  auto run = [&](double first, double second) {
    return [=](const SideState& state, double, double) {
      Point point;
      point.delay[snaq::characterise::rise] = (state.key() == states[0].key() ? first : second) * ps;
      return point;
    };
  };
  snaq::report::WrittenFinding finding{"sg13g2_xor2_1", "A", "default", "cell_rise", 0.3294, 0.1296, 0, 0};
  auto units = nanoseconds_and_picofarads();

  // Direct: slowest aged 49 ps less slowest fresh 45 ps
  for (auto [written, pass] : {std::pair{4.0, true}, std::pair{5.9, true}, std::pair{6.1, false}, std::pair{2.1, true},
                               std::pair{1.9, false}}) {
    finding.centre_ps = written;
    auto comparison = snaq::checks::findings_comparison(finding, xor2(), units, run(40, 45), run(49, 47));
    EXPECT_EQ(comparison.pass, pass) << written;
    EXPECT_NEAR(comparison.reference, 4 * ps, 1e-18);
    EXPECT_EQ(comparison.key, "findings:sg13g2_xor2_1/A/default/cell_rise");
  }
}

TEST(FindingsCheck, DirectRunThatFailsFails) {
  snaq::report::WrittenFinding finding{"sg13g2_inv_8", "A", "default", "cell_fall", 0.3294, 0.5184, 3, 2};
  auto good = [](const SideState&, double, double) { return Point{}; };
  auto bad = [](const SideState&, double, double) -> Point { throw snaq::Error("output not settled"); };
  auto comparison = snaq::checks::findings_comparison(finding, inverter(), nanoseconds_and_picofarads(), good, bad);
  EXPECT_FALSE(comparison.pass);
  EXPECT_NE(comparison.item.find("output not settled"), std::string::npos);
}

TEST(ListedMisses, PlaybackRowIsRefused) {
  std::string pending =
      "check:slow:energy:sg13g2_nor3_2/fall_power  near zero\n"
      "check:slow_hot10y:playback:sg13g2_inv_8/A/default/cell_rise/0.1224/0.2288  off by 6 %\n";
  try {
    snaq::checks::listed_misses(pending, "slow_hot10y");
    FAIL() << "a playback row must be refused";
  } catch (const snaq::Error& error) {
    EXPECT_NE(std::string(error.what()).find("accuracy check cannot stand on the list"), std::string::npos)
        << error.what();
  }
  EXPECT_EQ(snaq::checks::listed_misses(pending, "slow"),
            (std::vector<std::string>{"energy:sg13g2_nor3_2/fall_power"}));
}

// A worker's comparisons come back as written, and a file cut short, one without its
// CPU time, one with a figure that is not a number and a missing one all fail
TEST(TimedComparisons, RoundTripAndGarbledFilesFail) {
  Scratch scratch;
  auto file = scratch.path() / "timed.json";
  snaq::checks::TimedComparisons timed;
  timed.cpu_seconds = 12.5;
  timed.comparisons.push_back({"playback:a", "item a", 1.5e-10, 1.6e-10, "5 %", true});
  timed.comparisons.push_back({"playback:b", "item b", 2.5e-10, 3.6e-10, "5 %", false});
  snaq::checks::write_timed(file, timed);
  auto back = snaq::checks::read_timed(file);
  EXPECT_DOUBLE_EQ(back.cpu_seconds, 12.5);
  ASSERT_EQ(back.comparisons.size(), 2u);
  for (size_t i = 0; i < 2; ++i) {
    auto& written = timed.comparisons[i];
    auto& read = back.comparisons[i];
    EXPECT_EQ(read.key, written.key);
    EXPECT_EQ(read.item, written.item);
    EXPECT_DOUBLE_EQ(read.value, written.value);
    EXPECT_DOUBLE_EQ(read.reference, written.reference);
    EXPECT_EQ(read.bound, written.bound);
    EXPECT_EQ(read.pass, written.pass);
  }

  auto text = snaq::read_file(file);
  for (auto garbled : {text.substr(0, text.size() / 2), std::string("{\"comparisons\": []}"),
                       std::string("{\"cpu_seconds\": 1, \"comparisons\": [{\"key\": \"k\", \"item\": \"i\", "
                                   "\"value\": null, \"reference\": 1, \"bound\": \"b\", \"pass\": true}]}")}) {
    snaq::write_file_atomic(file, garbled);
    EXPECT_THROW(snaq::checks::read_timed(file), snaq::Error) << garbled;
  }
  EXPECT_THROW(snaq::checks::read_timed(scratch.path() / "missing.json"), snaq::Error);

  // A figure that is not a number is written as null, so it cannot come back as a pass
  timed.comparisons[0].reference = std::nan("");
  snaq::checks::write_timed(file, timed);
  EXPECT_THROW(snaq::checks::read_timed(file), snaq::Error);
}

// Fresh tables plus the written increase at three points off the kit's index, against
// direct runs of the aged netlist
TEST(PlaybackCheck, Inv8AgedUnderHot10yAtSlow) {
  Scratch scratch("snaq_playback_check");
  written_inv8::AgedInv8 aged(scratch.path());
  auto kit_index = snaq::liberty::cell_index(snaq::liberty::read_library(aged.fresh.corner.kit_liberty()), "sg13g2_inv_8");
  snaq::report::Derate derate{aged.written.header.units, {}};
  for (auto table : {"cell_rise", "cell_fall"})
    for (double slew : kit_index.slew)
      for (double load : kit_index.load)
        derate.rows.push_back({"sg13g2_inv_8", "A", "default", table, slew, load, 0, 0, aged.increase(table, slew, load)});

  auto figures = written_inv8::run_check(scratch.path(), [&](snaq::spice::Session& session) {
    return snaq::checks::playback_check(session, aged.fresh.cell, derate, aged.fresh.library, aged.written);
  });
  ASSERT_EQ(figures.size(), 6u);
  for (auto& [key, figure] : figures) {
    EXPECT_GT(figure.reference, 0) << key;
    EXPECT_TRUE(figure.pass) << key << ": " << figure.value << " against " << figure.reference;
  }
}

// The written centre degradation of each of inv_8's arcs against direct runs of the
// fresh and the aged netlist
TEST(FindingsCheck, Inv8AgedUnderHot10yAtTheCentre) {
  Scratch scratch("snaq_findings_check");
  written_inv8::AgedInv8 aged(scratch.path());
  auto kit_index = snaq::liberty::cell_index(snaq::liberty::read_library(aged.fresh.corner.kit_liberty()), "sg13g2_inv_8");
  double slew = kit_index.slew[kit_index.slew.size() / 2], load = kit_index.load[kit_index.load.size() / 2];
  double time_unit_ps = aged.written.header.units.time * 1e12;

  for (auto table : {"cell_rise", "cell_fall"}) {
    snaq::report::WrittenFinding finding{"sg13g2_inv_8", "A", "default", table, slew, load,
                                         aged.increase(table, slew, load) * time_unit_ps, 0};
    auto figures = written_inv8::run_check(scratch.path(), [&](snaq::spice::Session& session) {
      return snaq::checks::findings_check(session, aged.fresh.cell, finding, aged.fresh.netlists / "sg13g2_inv_8.sp",
                                          aged.written);
    });
    ASSERT_EQ(figures.size(), 1u);
    auto& figure = figures.begin()->second;
    EXPECT_DOUBLE_EQ(figure.value, finding.centre_ps * 1e-12) << table;
    EXPECT_GT(figure.reference, 0) << table;
    EXPECT_TRUE(figure.pass) << table << ": " << figure.value << " against " << figure.reference;
  }
}
