#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "characterise/cells.h"
#include "liberty/kit.h"
#include "liberty/tables.h"
#include "netlist/netlist.h"
#include "paths/design.h"
#include "paths/spice.h"
#include "paths/sta.h"
#include "report/paths.h"
#include "spice/pool.h"
#include "error_text.h"
#include "scratch.h"
#include "text.h"

namespace fs = std::filesystem;
using namespace snaq;
using namespace snaq::paths;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;
const fs::path committed_slow = source_root / "lib/snaq_slow_1p08V_125C.lib";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

Arrival arrival(const std::string& path, bool output_rising, bool input_rising, double seconds) {
  Arrival entry;
  entry.path = path;
  entry.output_rising = output_rising;
  entry.input_rising = input_rising;
  entry.found = true;
  entry.arrival = seconds;
  entry.stages.push_back({"gate", "sg13g2_nand2_1", "A", "Y", input_rising, output_rising, seconds, "default"});
  return entry;
}

characterise::Thresholds half_thresholds() {
  characterise::Thresholds thresholds;
  thresholds.input_rise = thresholds.input_fall = 50;
  thresholds.output_rise = thresholds.output_fall = 50;
  thresholds.slew_lower_rise = thresholds.slew_lower_fall = 20;
  thresholds.slew_upper_rise = thresholds.slew_upper_fall = 80;
  thresholds.slew_derate = 1;
  return thresholds;
}

// Straight lines between (time, volts) corners, flat before the first and after the last
std::vector<double> ramp_wave(const std::vector<double>& time, const std::vector<std::array<double, 2>>& corners) {
  std::vector<double> wave;
  for (double t : time) {
    double value = t <= corners.front()[0] ? corners.front()[1] : corners.back()[1];
    for (size_t i = 1; i < corners.size(); ++i)
      if (t >= corners[i - 1][0] && t < corners[i][0]) {
        double share = (t - corners[i - 1][0]) / (corners[i][0] - corners[i - 1][0]);
        value = corners[i - 1][1] + share * (corners[i][1] - corners[i - 1][1]);
        break;
      }
    wave.push_back(value);
  }
  return wave;
}

std::vector<double> picoseconds(double stop) {
  std::vector<double> time;
  for (double t = 0; t <= stop + 1e-15; t += 1e-12) time.push_back(t);
  return time;
}

Setup one_cell_setup(const fs::path& liberty, const std::string& top, double slew, double load) {
  return {liberty, source_root / "tests/cases/designs" / (top + ".v"), top, slew, load};
}

PathSpec path_spec(const std::string& name, const std::string& from, const std::string& to,
                   std::map<std::string, bool> side) {
  return {name, from, to, side};
}

}  // namespace

// Path bound

TEST(PathBound, RiseJustInsideAndJustPastTenPercent) {
  PathEdge edge{true, true, 500e-12};
  for (double sign : {1.0, -1.0}) {
    auto inside = compare_edge(edge, {arrival("carry", true, true, 500e-12 * (1 + sign * 0.099))}, "carry");
    auto past = compare_edge(edge, {arrival("carry", true, true, 500e-12 * (1 + sign * 0.101))}, "carry");
    EXPECT_TRUE(inside.pass) << sign;
    EXPECT_FALSE(past.pass) << sign;
    EXPECT_NEAR(past.error, sign * 0.101, 1e-9);
  }
}

TEST(PathBound, FallJustInsideAndJustPastTenPercent) {
  PathEdge edge{false, false, 320e-12};
  for (double sign : {1.0, -1.0}) {
    auto inside = compare_edge(edge, {arrival("carry", false, false, 320e-12 * (1 + sign * 0.099))}, "carry");
    auto past = compare_edge(edge, {arrival("carry", false, false, 320e-12 * (1 + sign * 0.101))}, "carry");
    EXPECT_TRUE(inside.pass) << sign;
    EXPECT_FALSE(past.pass) << sign;
  }
}

TEST(PathBound, EachEdgeMeetsItsOwnArrival) {
  std::vector<Arrival> arrivals = {arrival("select", true, false, 260e-12), arrival("select", false, true, 300e-12)};
  auto rise = compare_edge({false, true, 262e-12}, arrivals, "select");
  auto fall = compare_edge({true, false, 298e-12}, arrivals, "select");
  EXPECT_DOUBLE_EQ(rise.sta, 260e-12);
  EXPECT_DOUBLE_EQ(fall.sta, 300e-12);
  EXPECT_TRUE(rise.pass && fall.pass);
}

TEST(PathBound, ZeroOrNegativeDelayFails) {
  EXPECT_FALSE(within_path_bound(0, 0));
  EXPECT_FALSE(within_path_bound(1e-12, -1e-12));
  EXPECT_FALSE(within_path_bound(-1e-12, -1e-12));
  EXPECT_FALSE(within_path_bound(0, 1e-12));
  EXPECT_FALSE(within_path_bound(-1e-12, 1e-12));
  EXPECT_FALSE(within_path_bound(std::nan(""), 1e-12));
  EXPECT_FALSE(within_path_bound(1e-12, std::nan("")));
}

TEST(PathBound, NoArrivalFails) {
  PathEdge edge{true, true, 500e-12};
  Arrival none;
  none.path = "carry";
  none.output_rising = true;
  EXPECT_TRUE(contains(error_of([&] { compare_edge(edge, {none}, "carry"); }), "no rise arrival for path carry"));
  EXPECT_TRUE(contains(error_of([&] { compare_edge(edge, {arrival("carry", false, false, 1e-10)}, "carry"); }),
                       "no rise line for path carry"));
}

TEST(PathBound, InputEdgeThatDiffersFails) {
  PathEdge edge{true, true, 500e-12};
  EXPECT_TRUE(contains(error_of([&] { compare_edge(edge, {arrival("parity", true, false, 5e-10)}, "parity"); }),
                       "from the input's fall"));
}

// OpenSTA report

TEST(StaReport, ReadsPathsAndStages) {
  auto arrivals = read_sta_report(
      "path carry rise 8.318e-10 ^\n"
      "stage carry rise _26_ sg13g2_inv_8 A ^ Y v 4.9e-11 default\n"
      "stage carry rise _31_ sg13g2_o21ai_1 A1 v Y ^ 1.967e-10 !A2*B1\n"
      "path carry fall none\n",
      "report");
  ASSERT_EQ(arrivals.size(), 2u);
  EXPECT_TRUE(arrivals[0].found);
  EXPECT_DOUBLE_EQ(arrivals[0].arrival, 8.318e-10);
  EXPECT_TRUE(arrivals[0].input_rising);
  ASSERT_EQ(arrivals[0].stages.size(), 2u);
  EXPECT_EQ(arrivals[0].stages[1].arcs, "!A2*B1");
  EXPECT_FALSE(arrivals[0].stages[1].from_rising);
  EXPECT_TRUE(arrivals[0].stages[1].to_rising);
  EXPECT_FALSE(arrivals[1].found);
}

TEST(StaReport, GarbledLinesFail) {
  for (std::string text : {"path carry rise\n", "path carry up 8e-10 ^\n", "path carry rise 8e-10 x\n",
                           "path carry rise 8e-10ps ^\n", "path carry rise -8e-10 ^\n", "arrival carry 8e-10\n",
                           "stage carry rise _26_ sg13g2_inv_8 A ^ Y v 4.9e-11 default\n",
                           "path carry rise 8e-10 ^\nstage carry rise _26_ sg13g2_inv_8 A ^ Y v 4.9e-11\n",
                           "path carry rise 8e-10 ^\npath carry rise 9e-10 ^\n",
                           "path carry rise none\nstage carry rise _26_ sg13g2_inv_8 A ^ Y v 4.9e-11 default\n"})
    EXPECT_FALSE(error_of([&] { read_sta_report(text, "report"); }).empty()) << text;
}

TEST(StaReport, PathWithNoStageFails) {
  auto arrivals = read_sta_report("path carry rise 8e-10 ^\n", "report");
  EXPECT_TRUE(contains(error_of([&] { find_arrival(arrivals, "carry", true); }), "no stage"));
}

TEST(StaLog, ComplaintsAndAnnotation) {
  EXPECT_EQ(complaints("read ok\nWarning: x.lib line 3, unknown attribute\n  Error: no cell\n").size(), 2u);
  EXPECT_TRUE(complaints("cell arcs 10 10 0\n").empty());
  EXPECT_EQ(arcs_not_annotated("cell arcs     148    148    0\n", "log"), 0);
  EXPECT_EQ(arcs_not_annotated("cell arcs     148    140    8\n", "log"), 8);
  EXPECT_FALSE(error_of([] { arcs_not_annotated("cell arcs 148 140 7\n", "log"); }).empty());
  EXPECT_FALSE(error_of([] { arcs_not_annotated("internal net arcs 34 34 0\n", "log"); }).empty());
}

// ngspice measurement

TEST(PathMeasure, DelayAtTheLastCrossing) {
  auto time = picoseconds(2.1e-9);
  Drive drive{100e-12, 10e-15, 0.1e-9, 2e-9};
  auto input = ramp_wave(time, {{0, 0}, {0.1e-9, 0}, {0.2e-9, 1.0}});
  // The output glitches up and back before its real rise
  auto output = ramp_wave(time, {{0, 0}, {0.3e-9, 0}, {0.35e-9, 0.6}, {0.4e-9, 0}, {0.6e-9, 0}, {0.7e-9, 1.0}});
  auto edge = measure_path(time, input, output, drive, true, half_thresholds(), 1.0, "carry");
  EXPECT_TRUE(edge.input_rising && edge.output_rising);
  EXPECT_NEAR(edge.delay, 0.65e-9 - 0.15e-9, 1e-13);

  auto falling = ramp_wave(time, {{0, 1.0}, {0.1e-9, 1.0}, {0.2e-9, 0}});
  auto held_high = ramp_wave(time, {{0, 1.0}, {0.3e-9, 1.0}, {0.5e-9, 0}});
  auto back = measure_path(time, falling, held_high, drive, false, half_thresholds(), 1.0, "carry");
  EXPECT_FALSE(back.input_rising || back.output_rising);
  EXPECT_NEAR(back.delay, 0.4e-9 - 0.15e-9, 1e-13);
}

// A falling input read as rising finds no rising crossing and fails
TEST(PathMeasure, InputEdgeOfTheWrongSenseFails) {
  auto time = picoseconds(2.1e-9);
  Drive drive{100e-12, 10e-15, 0.1e-9, 2e-9};
  auto falling = ramp_wave(time, {{0, 1.0}, {0.1e-9, 1.0}, {0.2e-9, 0}});
  auto output = ramp_wave(time, {{0, 0}, {0.3e-9, 0}, {0.5e-9, 1.0}});
  EXPECT_FALSE(error_of([&] { measure_path(time, falling, output, drive, true, half_thresholds(), 1.0, "carry"); })
                   .empty());
}

TEST(PathMeasure, LastCrossingInBothOrders) {
  auto time = picoseconds(1e-9);
  auto early_high = ramp_wave(time, {{0, 0}, {0.1e-9, 1}, {0.2e-9, 0}, {0.6e-9, 0}, {0.7e-9, 1}});
  EXPECT_NEAR(characterise::last_crossing(time, early_high, 0.5, true, 0, 1e-9), 0.65e-9, 1e-13);
  EXPECT_NEAR(characterise::last_crossing(time, early_high, 0.5, false, 0, 1e-9), 0.15e-9, 1e-13);
}

TEST(PathMeasure, OutputThatNeverSwitchesFails) {
  auto time = picoseconds(2.1e-9);
  Drive drive{100e-12, 10e-15, 0.1e-9, 2e-9};
  auto input = ramp_wave(time, {{0, 0}, {0.1e-9, 0}, {0.2e-9, 1.0}});
  auto flat = ramp_wave(time, {{0, 0}, {2e-9, 0}});
  EXPECT_TRUE(contains(error_of([&] { measure_path(time, input, flat, drive, true, half_thresholds(), 1.0, "carry"); }),
                       "not from one rail"));
  auto stuck_halfway = ramp_wave(time, {{0, 0}, {0.5e-9, 0}, {0.7e-9, 0.5}});
  EXPECT_FALSE(
      error_of([&] { measure_path(time, input, stuck_halfway, drive, true, half_thresholds(), 1.0, "carry"); })
          .empty());
  EXPECT_FALSE(error_of([&] { characterise::last_crossing(time, flat, 0.5, true, 0, 2e-9); }).empty());
}

// The output must start beyond 10 % of one rail and end beyond 10 % of the other
TEST(PathMeasure, OutputJustPastAndOnTenPercentOfEachRail) {
  auto time = picoseconds(2.1e-9);
  Drive drive{100e-12, 10e-15, 0.1e-9, 2e-9};
  auto rising = ramp_wave(time, {{0, 0}, {0.1e-9, 0}, {0.2e-9, 1.0}});
  auto falling = ramp_wave(time, {{0, 1.0}, {0.1e-9, 1.0}, {0.2e-9, 0}});
  auto output = [&](double from, double to) { return ramp_wave(time, {{0.3e-9, from}, {0.5e-9, to}}); };
  auto fails = [&](const std::vector<double>& input, bool input_rising, double from, double to) {
    return contains(error_of([&] {
                      measure_path(time, input, output(from, to), drive, input_rising, half_thresholds(), 1.0, "p");
                    }),
                    "not from one rail");
  };

  EXPECT_FALSE(fails(rising, true, 0.099, 0.901));
  EXPECT_TRUE(fails(rising, true, 0.1, 0.901));
  EXPECT_TRUE(fails(rising, true, 0.099, 0.9));
  EXPECT_FALSE(fails(falling, false, 0.901, 0.099));
  EXPECT_TRUE(fails(falling, false, 0.9, 0.099));
  EXPECT_TRUE(fails(falling, false, 0.901, 0.1));
}

// Design and vectors

TEST(PathDesign, CommittedDesignHasThreePaths) {
  auto design = read_design(source_root / "tests/cases/designs/adder4_paths.toml");
  ASSERT_EQ(design.paths.size(), 3u);
  EXPECT_EQ(design.paths[0].name, "carry");
  EXPECT_EQ(design.paths[0].side.size(), 9u);
  EXPECT_TRUE(design.paths[0].side.at("a[3]"));
  EXPECT_FALSE(design.paths[0].side.at("a[0]"));
  EXPECT_DOUBLE_EQ(design.input_slew, 100e-12);
  EXPECT_DOUBLE_EQ(design.output_load, 10e-15);
}

TEST(PathDesign, GarbledDesignFilesFail) {
  Scratch scratch;
  auto write = [&](const std::string& text) {
    auto file = scratch.path() / "design.toml";
    write_file_atomic(file, text);
    return error_of([&] { read_design(file); });
  };
  std::string head = "design = \"adder4.v\"\ntop = \"adder4\"\ninput_slew_ps = 100\noutput_load_ff = 10\n";
  EXPECT_TRUE(contains(write(head), "no [[path]]"));
  EXPECT_TRUE(contains(write("design = \"adder4.v\"\ntop = \"adder4\"\noutput_load_ff = 10\n"), "input_slew_ps"));
  EXPECT_TRUE(contains(write(head + "[[path]]\nname = \"p\"\nfrom = \"cin\"\nto = \"cout\"\nside = { a = \"10x1\" }\n"),
                       "not a string of 0 and 1"));
  EXPECT_TRUE(contains(write(head + "[[path]]\nname = \"p\"\nfrom = \"cin\"\nto = \"cout\"\n"), "no side levels"));
  EXPECT_FALSE(write(head + "[[path\n").empty());
  EXPECT_FALSE(error_of([&] { read_design(scratch.path() / "missing.toml"); }).empty());
}

// A bus bit and a one-bit input each take one level, high or low
TEST(PathDesign, LevelsOfOneBitAndOneInput) {
  Scratch scratch;
  auto file = scratch.path() / "design.toml";
  write_file_atomic(file, "design = \"adder4.v\"\ntop = \"adder4\"\ninput_slew_ps = 100\noutput_load_ff = 10\n"
                          "[[path]]\nname = \"p\"\nfrom = \"a[0]\"\nto = \"parity\"\n"
                          "side = { \"a[2]\" = \"1\", \"a[1]\" = \"0\", cin = \"1\", sel = \"0\" }\n");
  auto side = read_design(file).paths.at(0).side;
  ASSERT_EQ(side.size(), 4u);
  EXPECT_TRUE(side.at("a[2]"));
  EXPECT_FALSE(side.at("a[1]"));
  EXPECT_TRUE(side.at("cin"));
  EXPECT_FALSE(side.at("sel"));
}

TEST(PathDesign, VectorMustHoldEveryOtherInput) {
  auto json = R"({"modules": {"top": {"ports": {
      "a": {"direction": "input", "bits": [2, 3]}, "s": {"direction": "input", "bits": [4]},
      "y": {"direction": "output", "bits": [5]}},
    "cells": {"g": {"type": "sg13g2_mux2_1", "connections": {"A0": [2], "A1": [3], "S": [4], "X": [5]}}}}}})";
  auto netlist = read_netlist(json, "top", "json");
  check_vector(path_spec("ok", "s", "y", {{"a[0]", false}, {"a[1]", true}}), netlist);
  EXPECT_TRUE(contains(error_of([&] { check_vector(path_spec("free", "s", "y", {{"a[0]", false}}), netlist); }),
                       "leaves input a[1] free"));
  EXPECT_TRUE(contains(error_of([&] {
                         check_vector(path_spec("own", "s", "y", {{"a[0]", false}, {"a[1]", true}, {"s", true}}),
                                      netlist);
                       }),
                       "holds its own start"));
  EXPECT_TRUE(contains(error_of([&] {
                         check_vector(path_spec("wide", "s", "y", {{"a[0]", false}, {"a[1]", true}, {"a[2]", true}}),
                                      netlist);
                       }),
                       "a[2] is not an input"));
  EXPECT_TRUE(contains(error_of([&] { check_vector(path_spec("to", "s", "a[0]", {{"a[1]", true}}), netlist); }),
                       "not an output"));
}

TEST(PathDesign, NetlistNamesPortBitsAndConstants) {
  auto json = R"({"modules": {"top": {"ports": {
      "a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
    "cells": {"g": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": ["1"], "Y": [3]}},
              "h": {"type": "sg13g2_inv_8", "connections": {"A": [3], "Y": [7]}}}}}})";
  auto netlist = read_netlist(json, "top", "json");
  ASSERT_EQ(netlist.instances.size(), 2u);
  EXPECT_EQ(netlist.instances[0].pins.at("B"), "1");
  EXPECT_EQ(netlist.instances[0].pins.at("Y"), "y");
  EXPECT_EQ(netlist.instances[1].pins.at("Y"), "n7");
  EXPECT_EQ(node_name("1"), "vdd");
  EXPECT_EQ(node_name("y[3]"), "y_3");
  EXPECT_FALSE(error_of([&] { read_netlist(json, "other", "json"); }).empty());
  EXPECT_FALSE(error_of([&] { read_netlist("{\"modules\": ", "top", "json"); }).empty());
  EXPECT_FALSE(error_of([&] { read_netlist(R"({"modules": {"top": {"ports": {}}}})", "top", "json"); }).empty());
}

// Mapping with Yosys

TEST(PathMapping, CommittedLibraryMapsWithItsOwnCells) {
  Scratch scratch;
  auto design = read_design(source_root / "tests/cases/designs/adder4_paths.toml");
  auto mapping = map_design(design, committed_slow, source_root / "synth/map.tcl", scratch.path());
  auto count = mapping.netlist.cell_count();
  EXPECT_GT(count["sg13g2_xor2_1"], 0);
  EXPECT_GT(count["sg13g2_nand2_1"], 0);
  for (auto& path : design.paths) check_vector(path, mapping.netlist);
}

TEST(PathMapping, LibraryWithNoNandOrNorFailsNamingIt) {
  Scratch scratch;
  auto design = read_design(source_root / "tests/cases/designs/adder4_paths.toml");
  auto message = error_of([&] {
    map_design(design, source_root / "tests/cases/liberty/snaq_slow_no_nand_nor.lib", source_root / "synth/map.tcl",
               scratch.path());
  });
  EXPECT_TRUE(contains(message, "snaq_slow_no_nand_nor")) << message;
}

// OpenSTA on one cell

// Review row 11: with B tied high, the stage must be timed on the B state's own
// table and not on the default arc, which holds the slowest state
TEST(PathSta, XorWithBTiedHighUsesTheBTable) {
  Scratch scratch;
  double slew = 0.13e-9, load = 0.017e-12;
  auto arrivals = time_paths(one_cell_setup(committed_slow, "one_xor2", slew, load),
                             {path_spec("a_to_x", "a", "x", {{"b", true}})}, source_root / "sta/paths.tcl",
                             scratch.path());

  auto library = liberty::read_library(committed_slow);
  for (bool rising : {true, false}) {
    auto table = rising ? "cell_rise" : "cell_fall";
    auto& found = find_arrival(arrivals, "a_to_x", rising);
    ASSERT_EQ(found.stages.size(), 1u);
    EXPECT_EQ(found.stages[0].arcs, "B");
    EXPECT_NE(found.input_rising, rising) << "with B high the xor inverts A";

    double state = liberty::read_table(library, "sg13g2_xor2_1", "X", "A", table, "B").lookup(0.13, 0.017) * 1e-9;
    double slowest = liberty::read_table(library, "sg13g2_xor2_1", "X", "A", table).lookup(0.13, 0.017) * 1e-9;
    EXPECT_NEAR(found.arrival, state, 1e-3 * state) << table;
    EXPECT_GT(std::abs(found.arrival - slowest), 0.02 * slowest) << table << ": the default arc must differ here";
  }
}

// The SDF's IOPATH of a lone NAND2 at 130 ps and 17 fF, off the grid in both axes.
// From the cell_rise and cell_fall tables of A in the trimmed library, between
// slews 96.6 and 174 ps and loads 12.2 and 23.4 fF:
//   ts = (0.13 - 0.0966) / (0.174 - 0.0966) = 0.431525
//   tl = (0.017 - 0.0122) / (0.0234 - 0.0122) = 0.428571
//   rise: 0.115669 + ts * (0.150663 - 0.115669) = 0.130770 at 12.2 fF
//         0.164599 + ts * (0.199612 - 0.164599) = 0.179708 at 23.4 fF
//         0.130770 + tl * (0.179708 - 0.130770) = 0.151743 ns
//   fall: 0.152205 + ts * (0.183327 - 0.152205) = 0.165635
//         0.228718 + ts * (0.259768 - 0.228718) = 0.242117
//         0.165635 + tl * (0.242117 - 0.165635) = 0.198413 ns
TEST(PathSdf, IopathMatchesTheHandLookup) {
  Scratch scratch;
  auto setup = one_cell_setup(source_root / "tests/cases/liberty/snaq_slow_nand2.lib", "one_nand2", 0.13e-9, 0.017e-12);
  time_paths(setup, {path_spec("a_to_y", "a", "y", {{"b", true}})}, source_root / "sta/paths.tcl", scratch.path());
  auto sdf = scratch.path() / "one_nand2.sdf";
  read_back_sdf(setup, sdf, source_root / "sta/read_sdf.tcl", scratch.path());

  auto text = read_file(sdf);
  auto at = text.find("(IOPATH A Y ");
  ASSERT_NE(at, std::string::npos) << text;
  double rise_min = 0, rise_max = 0, fall_min = 0, fall_max = 0;
  ASSERT_EQ(std::sscanf(text.c_str() + at, "(IOPATH A Y (%lf::%lf) (%lf::%lf))", &rise_min, &rise_max, &fall_min,
                        &fall_max),
            4)
      << text.substr(at, 80);
  for (double rise : {rise_min, rise_max}) EXPECT_NEAR(rise, 0.151743, 2e-4);
  for (double fall : {fall_min, fall_max}) EXPECT_NEAR(fall, 0.198413, 2e-4);
}

TEST(PathSta, MissingLibraryFails) {
  Scratch scratch;
  auto setup = one_cell_setup(scratch.path() / "none.lib", "one_nand2", 0.1e-9, 0.01e-12);
  EXPECT_FALSE(error_of([&] {
                 time_paths(setup, {path_spec("a_to_y", "a", "y", {{"b", true}})}, source_root / "sta/paths.tcl",
                            scratch.path());
               }).empty());
}

TEST(PathStages, EachStageBetweenLastCrossingsAddsUpToThePath) {
  auto json = R"({"modules": {"top": {"ports": {
      "a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [4]}},
    "cells": {"_1_": {"type": "sg13g2_inv_8", "connections": {"A": [2], "Y": [3]}},
              "_2_": {"type": "sg13g2_inv_8", "connections": {"A": [3], "Y": [4]}}}}}})";
  auto netlist = read_netlist(json, "top", "json");
  Drive drive{100e-12, 10e-15, 0.1e-9, 2e-9};
  Waves waves;
  waves.time = picoseconds(2.1e-9);
  waves.nodes["a"] = ramp_wave(waves.time, {{0.1e-9, 0}, {0.2e-9, 1}});
  // The middle node glitches low early on before its real fall
  waves.nodes["n3"] = ramp_wave(waves.time, {{0.12e-9, 1}, {0.14e-9, 0.3}, {0.16e-9, 1}, {0.3e-9, 1}, {0.4e-9, 0}});
  waves.nodes["y"] = ramp_wave(waves.time, {{0.5e-9, 0}, {0.7e-9, 1}});
  std::vector<Stage> rising = {{"_1_", "sg13g2_inv_8", "A", "Y", true, false, 0, "default"},
                               {"_2_", "sg13g2_inv_8", "A", "Y", false, true, 0, "default"}};
  auto delays = stage_delays(waves, netlist, rising, drive, half_thresholds(), 1.0);
  ASSERT_EQ(delays.size(), 2u);
  EXPECT_NEAR(delays[0], 0.35e-9 - 0.15e-9, 1e-13);
  EXPECT_NEAR(delays[1], 0.6e-9 - 0.35e-9, 1e-13);
  auto edge = measure_path(waves.time, waves.node("a"), waves.node("y"), drive, true, half_thresholds(), 1.0, "pair");
  EXPECT_NEAR(delays[0] + delays[1], edge.delay, 1e-13);

  Waves back;
  back.time = waves.time;
  back.nodes["a"] = ramp_wave(back.time, {{0.1e-9, 1}, {0.2e-9, 0}});
  back.nodes["n3"] = ramp_wave(back.time, {{0.2e-9, 0}, {0.4e-9, 1}});
  back.nodes["y"] = ramp_wave(back.time, {{0.5e-9, 1}, {0.6e-9, 0}});
  std::vector<Stage> falling = {{"_1_", "sg13g2_inv_8", "A", "Y", false, true, 0, "default"},
                                {"_2_", "sg13g2_inv_8", "A", "Y", true, false, 0, "default"}};
  auto back_delays = stage_delays(back, netlist, falling, drive, half_thresholds(), 1.0);
  EXPECT_NEAR(back_delays[0], 0.3e-9 - 0.15e-9, 1e-13);
  EXPECT_NEAR(back_delays[1], 0.55e-9 - 0.3e-9, 1e-13);

  std::vector<Stage> stranger = {{"_9_", "sg13g2_inv_8", "A", "Y", true, false, 0, "default"}};
  EXPECT_TRUE(contains(error_of([&] { stage_delays(waves, netlist, stranger, drive, half_thresholds(), 1.0); }),
                       "no instance"));
}

// The adder's carry with cin falling, mapped onto the committed slow library and run
// from the operating point with cin high. An independent deck of the same mapped
// netlist, each edge from a settled circuit at a 0.5 ps step, gave 794.6 ps.
TEST(PathSettledStart, CarryFallAtSlow) {
  Scratch scratch;
  auto design = read_design(source_root / "tests/cases/designs/adder4_paths.toml");
  auto mapping = map_design(design, committed_slow, source_root / "synth/map.tcl", scratch.path());
  auto corners = characterise::read_corners(source_root / "cells/corners.toml");
  auto& corner = characterise::find_corner(corners, "slow");
  auto thresholds = liberty::read_header(liberty::read_library(committed_slow)).thresholds;

  auto netlists = scratch.path() / "netlists";
  fs::create_directories(netlists);
  for (auto& [cell, count] : mapping.netlist.cell_count())
    write_file_atomic(netlists / (cell + ".sp"),
                      netlist::write_fresh(netlist::read_subckt(netlist::kit_netlist(), cell)));

  auto& carry = design.paths.at(0);
  ASSERT_EQ(carry.name, "carry");
  auto drive = path_drive(design.input_slew, design.output_load, 0.83e-9);
  auto deck = path_deck(source_root / "decks/path.sp", mapping.netlist, carry, netlists, corner, thresholds, drive,
                        false, "snaq_slow_1p08V_125C");
  auto result = scratch.path() / "carry.json";
  auto outcomes = spice::run_pool({"carry"}, 1, scratch.path() / "runs", [&](size_t, spice::Session& session) {
    auto waves = run_path(session, deck, mapping.netlist, drive, "carry, input falling");
    auto edge = measure_path(waves.time, waves.node(node_name(carry.from)), waves.node(node_name(carry.to)), drive,
                             false, thresholds, corner.vdd, carry.name);
    write_file_atomic(result, fmt::format("{:.9e} {}", edge.delay, edge.output_rising ? 1 : 0));
  });
  ASSERT_TRUE(outcomes.at(0).ok) << outcomes.at(0).message;

  double delay = 0;
  int output_rising = 1;
  ASSERT_EQ(std::sscanf(read_file(result).c_str(), "%lf %d", &delay, &output_rising), 2);
  EXPECT_EQ(output_rising, 0);
  EXPECT_NEAR(delay, 794.6e-12, 0.005 * 794.6e-12);
}

// The chain, a structural design beside the adder

namespace {

// One path from a to y with hi at 1 and lo at 0, a 100 ps input and y unloaded
void expect_chain(const std::string& top, double output_load, const std::map<std::string, int>& cells) {
  auto design = read_design(source_root / "tests/cases/designs" / (top + "_paths.toml"));
  EXPECT_EQ(design.top, top);
  EXPECT_EQ(design.verilog, source_root / "tests/cases/designs" / (top + ".v"));
  EXPECT_DOUBLE_EQ(design.input_slew, 100e-12);
  EXPECT_DOUBLE_EQ(design.output_load, output_load);
  ASSERT_EQ(design.paths.size(), 1u);
  auto& chain = design.paths[0];
  EXPECT_EQ(chain.name, "chain");
  EXPECT_EQ(chain.from, "a");
  EXPECT_EQ(chain.to, "y");
  ASSERT_EQ(chain.side.size(), 2u);
  EXPECT_TRUE(chain.side.at("hi"));
  EXPECT_FALSE(chain.side.at("lo"));
  EXPECT_EQ(design.cells, cells);
  EXPECT_EQ(design.unloaded, std::vector<std::string>{"y"});
}

}  // namespace

TEST(PathChain, CommittedDesignReadsItsCellsAndUnloadedEnd) {
  expect_chain("chain16", 10e-15, {{"sg13g2_inv_8", 64}, {"sg13g2_nand2_1", 9}, {"sg13g2_nor2_1", 8}});
}

TEST(PathChain, LightChainReadsItsCellsAndUnloadedEnd) {
  expect_chain("nand12", 5e-15, {{"sg13g2_nand2_1", 35}});
}

TEST(PathChain, BothDesignsReadInOrder) {
  auto folder = source_root / "tests/cases/designs";
  auto designs = read_designs({folder / "adder4_paths.toml", folder / "chain16_paths.toml"});
  ASSERT_EQ(designs.size(), 2u);
  EXPECT_EQ(designs[0].top, "adder4");
  EXPECT_EQ(designs[0].paths.size(), 3u);
  EXPECT_TRUE(designs[0].cells.empty());
  EXPECT_TRUE(designs[0].unloaded.empty());
  EXPECT_EQ(designs[1].top, "chain16");
  EXPECT_EQ(designs[1].file, folder / "chain16_paths.toml");
}

TEST(PathChain, MissingOrGarbledDesignFileFailsByName) {
  Scratch scratch;
  auto adder = source_root / "tests/cases/designs/adder4_paths.toml";
  auto missing = scratch.path() / "missing_paths.toml";
  auto message = error_of([&] { read_designs({adder, missing}); });
  EXPECT_TRUE(contains(message, missing.string())) << message;

  auto garbled = scratch.path() / "garbled_paths.toml";
  write_file_atomic(garbled, "design = \"chain16.v\"\ntop = \"chain16\"\n[[path\n");
  message = error_of([&] { read_designs({adder, garbled}); });
  EXPECT_TRUE(contains(message, garbled.string())) << message;

  // A second design with the adder's top would share its folder and section
  auto twin = scratch.path() / "twin_paths.toml";
  write_file_atomic(twin, "design = \"adder4.v\"\ntop = \"adder4\"\ninput_slew_ps = 100\noutput_load_ff = 10\n"
                          "[[path]]\nname = \"p\"\nfrom = \"cin\"\nto = \"cout\"\nside = { a = \"0\" }\n");
  message = error_of([&] { read_designs({adder, twin}); });
  EXPECT_TRUE(contains(message, twin.string()) && contains(message, adder.string())) << message;

  EXPECT_TRUE(contains(error_of([&] { read_designs({}); }), "no design"));
}

TEST(PathChain, GarbledCellCountsAndUnloadedOutputsFail) {
  Scratch scratch;
  auto file = scratch.path() / "chain_paths.toml";
  auto write = [&](const std::string& extra) {
    write_file_atomic(file, "design = \"chain16.v\"\ntop = \"chain16\"\ninput_slew_ps = 100\noutput_load_ff = 10\n" +
                                extra +
                                "\n[[path]]\nname = \"chain\"\nfrom = \"a\"\nto = \"y\"\n"
                                "side = { hi = \"1\", lo = \"0\" }\n");
    return error_of([&] { read_design(file); });
  };
  EXPECT_EQ(write("cells = { sg13g2_nand2_1 = 1 }\nunloaded = [\"y\"]"), "");
  EXPECT_TRUE(contains(write("cells = { sg13g2_nand2_1 = 0 }"), "count of sg13g2_nand2_1"));
  EXPECT_TRUE(contains(write("cells = { sg13g2_nand2_1 = 9.0 }"), "count of sg13g2_nand2_1"));
  EXPECT_TRUE(contains(write("cells = { sg13g2_nand2_1 = \"9\" }"), "count of sg13g2_nand2_1"));
  EXPECT_TRUE(contains(write("cells = 81"), "'cells' is not a table"));
  EXPECT_TRUE(contains(write("cells = {}"), "'cells' is not a table"));
  EXPECT_TRUE(contains(write("unloaded = \"y\""), "'unloaded' is not a list"));
  EXPECT_TRUE(contains(write("unloaded = [1]"), "not an output's name"));
  EXPECT_TRUE(contains(write("unloaded = [\"\"]"), "not an output's name"));
}

TEST(PathChain, CellCountsMustMatchInBothDirections) {
  auto json = R"({"modules": {"top": {"ports": {
      "a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
      "y": {"direction": "output", "bits": [4]}, "z": {"direction": "output", "bits": [5]}},
    "cells": {"g": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [6]}},
              "h": {"type": "sg13g2_nand2_1", "connections": {"A": [6], "B": [3], "Y": [4]}},
              "k": {"type": "sg13g2_inv_8", "connections": {"A": [4], "Y": [5]}}}}}})";
  auto netlist = read_netlist(json, "top", "json");
  Design design;
  design.file = "top_paths.toml";
  design.top = "top";

  design.cells = {};
  check_cells(design, netlist);
  design.cells = {{"sg13g2_nand2_1", 2}, {"sg13g2_inv_8", 1}};
  check_cells(design, netlist);

  design.cells = {{"sg13g2_nand2_1", 3}, {"sg13g2_inv_8", 1}};
  auto message = error_of([&] { check_cells(design, netlist); });
  EXPECT_TRUE(contains(message, "written with 3 sg13g2_nand2_1 and mapped with 2")) << message;
  EXPECT_TRUE(contains(message, "top_paths.toml")) << message;
  design.cells = {{"sg13g2_nand2_1", 1}, {"sg13g2_inv_8", 1}};
  EXPECT_TRUE(contains(error_of([&] { check_cells(design, netlist); }), "written with 1 sg13g2_nand2_1 and mapped with 2"));

  // A cell that the mapping added, and one that it removed
  design.cells = {{"sg13g2_nand2_1", 2}};
  EXPECT_TRUE(contains(error_of([&] { check_cells(design, netlist); }), "written with 0 sg13g2_inv_8 and mapped with 1"));
  design.cells = {{"sg13g2_nand2_1", 2}, {"sg13g2_inv_8", 1}, {"sg13g2_nor2_1", 1}};
  EXPECT_TRUE(contains(error_of([&] { check_cells(design, netlist); }), "written with 1 sg13g2_nor2_1 and mapped with 0"));

  design.unloaded = {"y"};
  check_unloaded(design, netlist);
  design.unloaded = {"a"};
  EXPECT_TRUE(contains(error_of([&] { check_unloaded(design, netlist); }), "unloaded a is not an output of top"));
  design.unloaded = {"w"};
  EXPECT_TRUE(contains(error_of([&] { check_unloaded(design, netlist); }), "unloaded w is not an output of top"));
}

// Every written instance, each inverter included, comes through synth/map.tcl by its own name
TEST(PathChain, MappingKeepsTheChainAsWritten) {
  Scratch scratch;
  auto design = read_design(source_root / "tests/cases/designs/chain16_paths.toml");
  auto mapping = map_design(design, committed_slow, source_root / "synth/map.tcl", scratch.path());
  check_cells(design, mapping.netlist);
  check_unloaded(design, mapping.netlist);
  for (auto& path : design.paths) check_vector(path, mapping.netlist);

  std::map<std::string, const Instance*> instances;
  for (auto& instance : mapping.netlist.instances) instances[instance.name] = &instance;
  ASSERT_EQ(instances.size(), 81u);
  for (int stage = 0; stage < 16; ++stage) {
    auto name = fmt::format("s{}", stage);
    ASSERT_TRUE(instances.count(name)) << name;
    auto& gate = *instances.at(name);
    EXPECT_EQ(gate.cell, stage % 2 == 0 ? "sg13g2_nand2_1" : "sg13g2_nor2_1") << name;
    EXPECT_EQ(gate.pins.at("B"), stage % 2 == 0 ? "hi" : "lo") << name;
    if (stage > 0) EXPECT_EQ(gate.pins.at("A"), instances.at(fmt::format("s{}", stage - 1))->pins.at("Y")) << name;
    for (int load = 0; load < 4; ++load) {
      auto inverter = fmt::format("s{}_load{}", stage, load);
      ASSERT_TRUE(instances.count(inverter)) << inverter;
      EXPECT_EQ(instances.at(inverter)->cell, "sg13g2_inv_8");
      EXPECT_EQ(instances.at(inverter)->pins.at("A"), gate.pins.at("Y")) << inverter;
      EXPECT_EQ(instances.at(inverter)->pins.at("Y"), fmt::format("fan[{}]", 4 * stage + load)) << inverter;
    }
  }
  EXPECT_EQ(instances.at("s0")->pins.at("A"), "a");
  EXPECT_EQ(instances.at("s15")->pins.at("Y"), "y");
  EXPECT_EQ(instances.at("s16")->pins.at("A"), "y");
  EXPECT_EQ(instances.at("s16")->pins.at("B"), "lo");
  EXPECT_EQ(instances.at("s16")->pins.at("Y"), "tail");
}

TEST(PathChain, MissingOrGarbledVerilogFailsByName) {
  Scratch scratch;
  auto design = read_design(source_root / "tests/cases/designs/chain16_paths.toml");
  design.verilog = scratch.path() / "absent.v";
  auto message =
      error_of([&] { map_design(design, committed_slow, source_root / "synth/map.tcl", scratch.path() / "absent"); });
  EXPECT_TRUE(contains(message, "absent.v") && contains(message, "chain16_paths.toml")) << message;

  design.verilog = scratch.path() / "garbled.v";
  write_file_atomic(design.verilog, "module chain16 (input a, output y);\n  sg13g2_nand2_1 s0 (.A(a), .B(\n");
  message =
      error_of([&] { map_design(design, committed_slow, source_root / "synth/map.tcl", scratch.path() / "garbled"); });
  EXPECT_TRUE(contains(message, "garbled.v")) << message;
}

// The unloaded output gets no capacitor in the deck and no load in OpenSTA
TEST(PathChain, UnloadedOutputInTheDeckAndInOpenSta) {
  Scratch scratch;
  auto json = R"({"modules": {"top": {"ports": {
      "a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
      "y": {"direction": "output", "bits": [4]}, "z": {"direction": "output", "bits": [5, 6]}},
    "cells": {"g": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [4]}},
              "h": {"type": "sg13g2_inv_8", "connections": {"A": [4], "Y": [5]}},
              "k": {"type": "sg13g2_inv_8", "connections": {"A": [4], "Y": [6]}}}}}})";
  auto netlist = read_netlist(json, "top", "json");
  auto netlists = scratch.path() / "netlists";
  fs::create_directories(netlists);
  for (auto cell : {"sg13g2_nand2_1", "sg13g2_inv_8"})
    write_file_atomic(netlists / (std::string(cell) + ".sp"),
                      netlist::write_fresh(netlist::read_subckt(netlist::kit_netlist(), cell)));
  auto corners = characterise::read_corners(source_root / "cells/corners.toml");
  auto& corner = characterise::find_corner(corners, "slow");

  auto drive = path_drive(100e-12, 10e-15, 1e-9);
  auto loads = [&](const Drive& with) {
    auto deck = path_deck(source_root / "decks/path.sp", netlist, path_spec("p", "a", "y", {{"b", true}}), netlists,
                          corner, half_thresholds(), with, true, "library");
    std::vector<std::string> found;
    for (auto& line : split(deck, '\n'))
      if (starts_with(line, "CLOAD_")) found.push_back(split_words(line).at(0));
    return found;
  };
  EXPECT_EQ(loads(drive), (std::vector<std::string>{"CLOAD_y", "CLOAD_z_0", "CLOAD_z_1"}));
  drive.unloaded = {"y", "z[1]"};
  EXPECT_EQ(loads(drive), std::vector<std::string>{"CLOAD_z_0"});

  // OpenSTA's arrival at y falls without the port's load, and a name that is no port fails
  auto setup = one_cell_setup(committed_slow, "one_nand2", 100e-12, 10e-15);
  auto spec = path_spec("a_to_y", "a", "y", {{"b", true}});
  auto loaded = time_paths(setup, {spec}, source_root / "sta/paths.tcl", scratch.path() / "loaded");
  setup.unloaded = {"y"};
  auto unloaded = time_paths(setup, {spec}, source_root / "sta/paths.tcl", scratch.path() / "unloaded");
  for (bool rising : {true, false})
    EXPECT_LT(find_arrival(unloaded, "a_to_y", rising).arrival, 0.9 * find_arrival(loaded, "a_to_y", rising).arrival);
  setup.unloaded = {"w"};
  EXPECT_FALSE(error_of([&] { time_paths(setup, {spec}, source_root / "sta/paths.tcl", scratch.path() / "w"); }).empty());
}

TEST(PathReport, BothDesignsInOneReport) {
  auto result = [](const std::string& path, bool rising, double sta, double spice) {
    PathResult entry;
    entry.path = path;
    entry.input_rising = entry.output_rising = rising;
    entry.sta = sta;
    entry.spice = spice;
    entry.error = (sta - spice) / spice;
    entry.pass = within_path_bound(sta, spice);
    entry.stages = {{"s0", "sg13g2_nand2_1", "A", "Y", rising, !rising, sta, "default"}};
    entry.spice_stages = {spice};
    return entry;
  };
  report::PathsReport paths{"Generated by snaq paths --corner slow; every delay is from OpenSTA", "slow",
                            "snaq_slow_1p08V_125C", {}};
  paths.designs.push_back({"adder4", {{"sg13g2_nand2_1", 11}, {"sg13g2_xor2_1", 14}}, 100e-12, 10e-15, {},
                           {result("carry", true, 829.7e-12, 820.1e-12)}});
  paths.designs.push_back({"chain16", {{"sg13g2_inv_8", 64}, {"sg13g2_nand2_1", 9}, {"sg13g2_nor2_1", 8}}, 100e-12,
                           10e-15, {"y"}, {result("chain", false, 10442.8e-12, 11781.1e-12)}});
  auto text = report::paths_markdown(paths);

  EXPECT_TRUE(starts_with(text, "<!-- Generated by snaq paths --corner slow; every delay is from OpenSTA -->\n"
                                "# Timed paths at slow\n"))
      << text;
  auto adder = text.find("## adder4\n");
  auto chain = text.find("## chain16\n");
  ASSERT_NE(adder, std::string::npos) << text;
  ASSERT_NE(chain, std::string::npos) << text;
  EXPECT_LT(adder, chain);
  auto first = text.substr(adder, chain - adder), second = text.substr(chain);

  EXPECT_TRUE(contains(first, "as 25 cells (11 sg13g2_nand2_1, 14 sg13g2_xor2_1)")) << first;
  EXPECT_TRUE(contains(first, "every output a load of 10 fF.")) << first;
  EXPECT_TRUE(contains(first, "| carry | rise | rise | 829.7 ps | 820.1 ps | +1.17 % | yes |")) << first;
  EXPECT_TRUE(contains(first, "| carry | rise | s0 | sg13g2_nand2_1 | A rise | Y fall | default | 829.7 ps | 820.1 ps |"))
      << first;
  EXPECT_FALSE(contains(first, "chain")) << first;

  EXPECT_TRUE(contains(second, "as 81 cells (64 sg13g2_inv_8, 9 sg13g2_nand2_1, 8 sg13g2_nor2_1)")) << second;
  EXPECT_TRUE(contains(second, "every output but y a load of 10 fF.")) << second;
  EXPECT_TRUE(contains(second, "| chain | fall | fall | 10442.8 ps | 11781.1 ps | -11.36 % | no |")) << second;
  EXPECT_FALSE(contains(second, "carry")) << second;

  // Each section has both tables under the same headings
  for (auto& section : {first, second}) {
    EXPECT_TRUE(contains(section, "| path | input | output | OpenSTA | ngspice | difference | within 10 % |"));
    EXPECT_TRUE(contains(section, "| path | output | instance | cell | from | to | when | OpenSTA | ngspice |"));
  }

  paths.designs.clear();
  EXPECT_FALSE(error_of([&] { report::paths_markdown(paths); }).empty());
}
