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
