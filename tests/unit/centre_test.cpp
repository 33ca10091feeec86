#include <cmath>
#include <filesystem>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "characterise/testbench.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "netlist/netlist.h"
#include "scratch.h"
#include "spice/pool.h"
#include "studies/centre.h"
#include "text.h"

namespace fs = std::filesystem;
using namespace snaq;
using characterise::fall;
using characterise::rise;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;

}  // namespace

TEST(ShiftCommands, EveryDeviceSetAndUnnamedOnesAtZero) {
  auto subckt = netlist::read_subckt(netlist::kit_netlist(), "sg13g2_nand2_1");
  auto commands = studies::shift_commands(subckt, {{"XN0", 0.025}});
  ASSERT_EQ(commands.size(), 4u);
  EXPECT_EQ(commands[0], "alter v.xdut.vbti_xp1 dc = 0.000000e+00");
  EXPECT_EQ(commands[3], "alter v.xdut.vbti_xn0 dc = 2.500000e-02");
  EXPECT_THROW(studies::shift_commands(subckt, {{"XN7", 0.025}}), Error);
  EXPECT_THROW(studies::shift_commands(subckt, {{"XN0", -0.001}}), Error);
  EXPECT_THROW(studies::shift_commands(subckt, {{"XN0", std::nan("")}}), Error);
}

TEST(AdjustableNetlist, ASourceOnEveryGate) {
  auto subckt = netlist::read_subckt(netlist::kit_netlist(), "sg13g2_nand2_1");
  auto adjustable = netlist::parse_subckt(netlist::write_adjustable(subckt), "sg13g2_nand2_1", "adjustable");
  ASSERT_EQ(adjustable.sources.size(), 4u);
  for (auto& source : adjustable.sources) EXPECT_EQ(source.volts, 0);
  for (auto& transistor : adjustable.transistors) EXPECT_EQ(transistor.gate, netlist::aged_gate_node(subckt.transistor(transistor.name)));
}

// One device aged alone by setting the sources of the adjustable deck, against a
// second run of a netlist written with that shift alone, on nand2_1 at slow at the
// centre of the kit's index. Both take the state's step, so they agree to well under
// a femtosecond where the sources are set right, and a shift on the wrong device
// or of the wrong sign moves the fall delay by picoseconds.
TEST(CentreBench, OneDeviceAloneEqualsAWrittenNetlistWithThatShift) {
  Scratch scratch("snaq_centre");
  auto cells = characterise::read_cells(source_root / "cells/cells.toml");
  auto corners = characterise::read_corners(source_root / "cells/corners.toml");
  auto& cell = characterise::find_cell(cells, "sg13g2_nand2_1");
  auto& corner = characterise::find_corner(corners, "slow");
  auto kit = liberty::read_library(corner.kit_liberty());
  auto header = liberty::read_header(kit);
  auto index = liberty::cell_index(kit, cell.name);
  double slew = index.slew[index.slew.size() / 2] * header.units.time;
  double load = index.load[index.load.size() / 2] * header.units.capacitance;
  auto subckt = netlist::read_subckt(netlist::kit_netlist(), cell.name);
  std::map<std::string, double> alone = {{"XN1", 0.03}};
  auto written = scratch.path() / "written.sp";
  write_file_atomic(written, netlist::write_aged(subckt, alone, "a test"));

  auto result = scratch.path() / "delays.json";
  auto work = [&](size_t, spice::Session& session) {
    auto state = characterise::side_states(cell, "A").front();
    nlohmann::json json;
    double step = 0;
    {
      studies::CentreBench bench(session, cell, corner, header.thresholds, subckt, scratch.path(), source_root / "decks",
                                 slew, load);
      auto fresh = bench.run(state, {});
      auto aged = bench.run(state, alone);
      json["fresh"] = {fresh.delay[rise], fresh.delay[fall]};
      json["alone"] = {aged.delay[rise], aged.delay[fall]};
      json["fall_alone"] = bench.delay(state, alone, fall);
      step = bench.step(state);
      json["step"] = step;
    }
    session.clear();
    characterise::Testbench testbench(session, cell, corner, header.thresholds, written, source_root / "decks");
    auto second = testbench.timing_at_step(state, slew, load, {1e-9, 1e-9}, step);
    json["written"] = {second.delay[rise], second.delay[fall]};
    write_file_atomic(result, json.dump());
  };
  auto outcomes = spice::run_pool({"nand2_1"}, 1, scratch.path() / "runs", work);
  ASSERT_TRUE(outcomes[0].ok) << outcomes[0].message;

  auto json = nlohmann::json::parse(read_file(result));
  for (int edge : {rise, fall}) EXPECT_NEAR(json["alone"][edge].get<double>(), json["written"][edge].get<double>(), 1e-15);
  EXPECT_EQ(json["fall_alone"].get<double>(), json["alone"][fall].get<double>());
  EXPECT_GT(json["alone"][fall].get<double>() - json["fresh"][fall].get<double>(), 1e-12);
  EXPECT_NEAR(json["alone"][rise].get<double>(), json["fresh"][rise].get<double>(), 0.1e-12);
}

// The least of a twenty-fifth of each output edge (the library slew times the derate)
// and of each delay, 20 ps at most, in both orders of the two edges
TEST(StateStep, TwentyFifthOfTheShorterEdgeOrDelay) {
  characterise::Thresholds thresholds;
  thresholds.input_rise = thresholds.input_fall = thresholds.output_rise = thresholds.output_fall = 0.5;
  thresholds.slew_lower_rise = thresholds.slew_lower_fall = 0.2;
  thresholds.slew_upper_rise = thresholds.slew_upper_fall = 0.8;
  thresholds.slew_derate = 0.5;
  characterise::Point point;
  point.delay[rise] = 300e-12;
  point.delay[fall] = 400e-12;
  point.slew[rise] = 200e-12;
  point.slew[fall] = 800e-12;
  EXPECT_NEAR(studies::state_step(thresholds, 1e-9, point, false), 100e-12 / 25, 1e-18);
  std::swap(point.slew[rise], point.slew[fall]);
  EXPECT_NEAR(studies::state_step(thresholds, 1e-9, point, false), 100e-12 / 25, 1e-18);
  point.delay[fall] = 50e-12;
  EXPECT_NEAR(studies::state_step(thresholds, 1e-9, point, true), 50e-12 / 25, 1e-18);
  point.delay[fall] = 5e-12;
  EXPECT_NEAR(studies::state_step(thresholds, 1e-9, point, true), 1e-12, 1e-18);
  point.delay[fall] = point.delay[rise] = 20e-9;
  point.slew[fall] = point.slew[rise] = 20e-9;
  EXPECT_NEAR(studies::state_step(thresholds, 1e-9, point, true), 20e-12, 1e-18);
}
