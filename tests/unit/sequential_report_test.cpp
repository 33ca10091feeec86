#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "bti/stress.h"
#include "characterise/cells.h"
#include "checks/playback.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "netlist/netlist.h"
#include "report/derate.h"
#include "report/findings.h"
#include "report/shares.h"
#include "spice/pool.h"
#include "studies/centre.h"
#include "error_text.h"
#include "report_cases.h"
#include "scratch.h"
#include "text.h"

using namespace report_cases;
using snaq::characterise::fall;
using snaq::characterise::Point;
using snaq::characterise::rise;
using snaq::characterise::SideState;
using snaq::report::DerateRow;

namespace {

constexpr double ps = 1e-12;

const Cell& flip_flop() {
  static const auto cells = snaq::characterise::read_cells(std::filesystem::path(SNAQ_SOURCE_DIR) / "cells/cells.toml");
  return snaq::characterise::find_cell(cells, "sg13g2_dfrbp_1");
}

const snaq::netlist::Subckt& flip_flop_netlist() {
  static const auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_dfrbp_1");
  return subckt;
}

size_t state_place(const std::string& key) {
  auto states = snaq::characterise::side_states(flip_flop());
  for (size_t place = 0; place < states.size(); ++place)
    if (states[place].key() == key) return place;
  throw std::runtime_error("no state " + key);
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// A dfrbp_1 result on a 2x2 grid, each state's own output edges from `delay` and the
// other edge zero, as the characterisation leaves a clear's rise
CellResult flip_flop_result(const std::string& corner_state, const DelayOf& delay) {
  auto units = nanoseconds_and_picofarads();
  CellResult result;
  result.cell = flip_flop().name;
  result.corner_state = corner_state;
  result.states = snaq::characterise::side_states(flip_flop());
  result.grid.slew = {0.1 * units.time, 0.4 * units.time};
  result.grid.load = {0.01 * units.capacitance, 0.05 * units.capacitance};
  result.grid.points.resize(result.states.size());
  for (size_t state = 0; state < result.states.size(); ++state)
    for (double slew : result.grid.slew)
      for (double load : result.grid.load) {
        Point point;
        for (auto edge : result.states[state].output_edges()) {
          point.delay[edge] = delay(state, edge, slew, load);
          point.slew[edge] = 2 * point.delay[edge];
        }
        result.grid.points[state][{slew, load}] = point;
      }
  return result;
}

const snaq::liberty::Index grid_index{{0.1, 0.4}, {0.01, 0.05}};

// Distinct at every state, edge and point: 60 ps, 10 ps a state, 5 ps on the fall edge,
// 40 ps on the slow slew and 12 ps on the heavy load
double fresh_of(size_t state, Transition edge, double slew, double load) {
  return (60 + 10.0 * state + 5.0 * edge + (slew > 0.2e-9 ? 40 : 0) + (load > 0.02e-12 ? 12 : 0)) * ps;
}

// Fresh plus 2 ps, a state's place, 3 ps on the fall edge, 1 ps on the slow slew and
// 2 ps on the heavy load
double aged_of(size_t state, Transition edge, double slew, double load) {
  return fresh_of(state, edge, slew, load) +
         (2 + 1.0 * state + 3.0 * edge + (slew > 0.2e-9 ? 1 : 0) + (load > 0.02e-12 ? 2 : 0)) * ps;
}

const DerateRow& row_at(const std::vector<DerateRow>& rows, const std::string& pin, const std::string& table,
                        double slew, double load) {
  for (auto& row : rows)
    if (row.pin == pin && row.table == table && row.slew == slew && row.load == load) return row;
  throw std::runtime_error("no row " + pin + " " + table);
}

std::vector<DerateRow> flip_flop_rows(const CellResult& fresh, const CellResult& aged) {
  return snaq::report::derate_rows(flip_flop(), fresh, aged, grid_index, nanoseconds_and_picofarads(), {});
}

}  // namespace

// Library arcs

TEST(SequentialArcs, ClockAndClearGroupsByOutput) {
  std::vector<std::string> names;
  for (auto& arc : snaq::report::library_arcs(flip_flop())) names.push_back(arc.name("ff"));
  EXPECT_EQ(names, (std::vector<std::string>{"ff/CLK->Q/default/cell_rise", "ff/CLK->Q/default/cell_fall",
                                             "ff/CLK->Q_N/default/cell_rise", "ff/CLK->Q_N/default/cell_fall",
                                             "ff/RESET_B->Q/default/cell_fall", "ff/RESET_B->Q_N/default/cell_rise"}));

  auto clear = snaq::report::library_arc(flip_flop(), "RESET_B->Q", "default", "cell_fall");
  EXPECT_EQ(clear.pin, "RESET_B");
  EXPECT_EQ(clear.output, "Q");
  EXPECT_EQ(clear.states.size(), 4u);
  EXPECT_FALSE(clear.input_rising(clear.states.front()));
  auto preset = snaq::report::library_arc(flip_flop(), "RESET_B->Q_N", "default", "cell_rise");
  EXPECT_FALSE(preset.input_rising(preset.states.front()));
  auto clock = snaq::report::library_arc(flip_flop(), "CLK->Q_N", "default", "cell_fall");
  ASSERT_EQ(clock.states.size(), 1u);
  EXPECT_TRUE(clock.input_rising(clock.states.front()));
}

TEST(SequentialArcs, CombinationalArcKeepsItsName) {
  auto arc = snaq::report::library_arc(xor2(), "A", "!B", "cell_rise");
  EXPECT_EQ(arc.output, "X");
  EXPECT_EQ(arc.pins(), "A");
  EXPECT_EQ(arc.name("sg13g2_xor2_1"), "sg13g2_xor2_1/A/!B/cell_rise");
}

TEST(SequentialArcs, ArcTheLibraryDoesNotHoldFails) {
  EXPECT_TRUE(contains(error_of([] { snaq::report::library_arc(flip_flop(), "CLK", "default", "cell_rise"); }),
                       "no library arc CLK/default/cell_rise"));
  EXPECT_TRUE(contains(error_of([] { snaq::report::library_arc(flip_flop(), "D->Q", "default", "cell_rise"); }),
                       "no library arc D->Q"));
  EXPECT_TRUE(contains(error_of([] { snaq::report::library_arc(flip_flop(), "RESET_B->Q", "default", "cell_rise"); }),
                       "no library arc RESET_B->Q/default/cell_rise"));
  EXPECT_TRUE(contains(error_of([] { snaq::report::library_arc(flip_flop(), "SET_B->Q", "default", "cell_rise"); }),
                       "no input pin SET_B"));
  EXPECT_TRUE(contains(error_of([] { snaq::report::library_arc(xor2(), "A->X", "default", "cell_rise"); }),
                       "no library arc A->X"));
}

// Derate rows

TEST(SequentialDerate, ClockAndClearRowsByHand) {
  auto rows = flip_flop_rows(flip_flop_result("slow", fresh_of), flip_flop_result("slow_hot10y", aged_of));
  ASSERT_EQ(rows.size(), 24u) << "six arcs at four points";

  // CLK->Q cell_rise at 0.4 ns, 0.05 pF: 60 + 40 + 12 = 112 ps fresh, 2 + 1 + 2 = 5 ps more aged
  auto& clock = row_at(rows, "CLK->Q", "cell_rise", 0.4, 0.05);
  EXPECT_EQ(clock.cell, "sg13g2_dfrbp_1");
  EXPECT_EQ(clock.when, "default");
  EXPECT_NEAR(clock.fresh, 0.112, 1e-12);
  EXPECT_NEAR(clock.aged, 0.117, 1e-12);
  EXPECT_NEAR(clock.increase, 0.005, 1e-12);

  // CLK->Q_N cell_fall at 0.1 ns, 0.01 pF: state 1, 60 + 10 + 5 = 75 ps, 2 + 1 + 3 = 6 ps more
  EXPECT_NEAR(row_at(rows, "CLK->Q_N", "cell_fall", 0.1, 0.01).increase, 0.006, 1e-12);

  // RESET_B->Q cell_fall at 0.1 ns, 0.05 pF: the slowest of states 2 to 5 is state 5,
  // 60 + 50 + 5 + 12 = 127 ps fresh, 2 + 5 + 3 + 2 = 12 ps more aged
  auto& clear = row_at(rows, "RESET_B->Q", "cell_fall", 0.1, 0.05);
  ASSERT_EQ(state_place("RESET_B->Q:CLK&D"), 5u);
  EXPECT_NEAR(clear.fresh, 0.127, 1e-12);
  EXPECT_NEAR(clear.increase, 0.012, 1e-12);

  // RESET_B->Q_N cell_rise at 0.4 ns, 0.01 pF: state 9, 60 + 90 + 40 = 190 ps, 2 + 9 + 1 = 12 ps more
  EXPECT_NEAR(row_at(rows, "RESET_B->Q_N", "cell_rise", 0.4, 0.01).fresh, 0.19, 1e-12);
  EXPECT_NEAR(row_at(rows, "RESET_B->Q_N", "cell_rise", 0.4, 0.01).increase, 0.012, 1e-12);
}

TEST(SequentialDerate, ClearGivesNoRiseRowsAndPresetNoFallRows) {
  auto rows = flip_flop_rows(flip_flop_result("slow", fresh_of), flip_flop_result("slow_hot10y", aged_of));
  std::map<std::string, int> count;
  for (auto& row : rows) ++count[row.pin + " " + row.table];
  EXPECT_EQ(count, (std::map<std::string, int>{{"CLK->Q cell_fall", 4},
                                               {"CLK->Q cell_rise", 4},
                                               {"CLK->Q_N cell_fall", 4},
                                               {"CLK->Q_N cell_rise", 4},
                                               {"RESET_B->Q cell_fall", 4},
                                               {"RESET_B->Q_N cell_rise", 4}}));
}

// CLK low against CLK high with D low: fresh 40 against 45 ps, aged 49 against 47 ps,
// so the slowest state changes and the increase is 4 ps, neither state's own
TEST(SequentialDerate, SlowestOfTwoClearStatesInBothOrders) {
  size_t low = state_place("RESET_B->Q:!CLK&!D"), high = state_place("RESET_B->Q:CLK&!D");
  for (bool swapped : {false, true}) {
    auto delays = [&](double at_low, double at_high) {
      return [=](size_t state, Transition, double, double) {
        if (state == low) return (swapped ? at_high : at_low) * ps;
        if (state == high) return (swapped ? at_low : at_high) * ps;
        return (state >= 2 && state <= 5 ? 30 : 200) * ps;
      };
    };
    auto rows = flip_flop_rows(flip_flop_result("slow", delays(40, 45)), flip_flop_result("slow_hot10y", delays(49, 47)));
    auto& row = row_at(rows, "RESET_B->Q", "cell_fall", 0.4, 0.01);
    EXPECT_NEAR(row.fresh, 0.045, 1e-12) << swapped;
    EXPECT_NEAR(row.aged, 0.049, 1e-12) << swapped;
    EXPECT_NEAR(row.increase, 0.004, 1e-12) << swapped;
  }
}

TEST(SequentialDerate, MissingStateOrPointFails) {
  auto fresh = flip_flop_result("slow", fresh_of);
  auto aged = flip_flop_result("slow_hot10y", aged_of);
  size_t place = state_place("RESET_B->Q_N:CLK&!D");
  aged.states.erase(aged.states.begin() + place);
  aged.grid.points.erase(aged.grid.points.begin() + place);
  auto message = error_of([&] { flip_flop_rows(fresh, aged); });
  EXPECT_TRUE(contains(message, "RESET_B->Q_N:CLK&!D is missing in the aged tables")) << message;

  ASSERT_EQ(fresh.grid.points[state_place("CLK->Q")].erase({0.4 * 1e-9, 0.01 * 1e-12}), 1u);
  message = error_of([&] { flip_flop_rows(fresh, flip_flop_result("slow_hot10y", aged_of)); });
  EXPECT_TRUE(contains(message, "sg13g2_dfrbp_1/CLK->Q/default/cell_rise: no point at 0.4 ns, 0.01 pF")) << message;
  EXPECT_TRUE(contains(message, "fresh tables")) << message;
}

TEST(SequentialDerate, LeftOutClearHasNoRows) {
  auto aged = flip_flop_result("slow_hot10y", aged_of);
  aged.misses.push_back({state_place("RESET_B->Q:CLK&D"), "cell_fall", 0.1e-9, 0.01e-12, 1e-11, 2e-11});
  auto fresh = flip_flop_result("slow", fresh_of);
  auto left_out = snaq::report::left_out_pins(flip_flop(), fresh, aged);
  EXPECT_EQ(left_out, std::set<std::string>{"RESET_B"});
  auto rows = snaq::report::derate_rows(flip_flop(), fresh, aged, grid_index, nanoseconds_and_picofarads(), left_out);
  EXPECT_EQ(rows.size(), 16u);
  EXPECT_TRUE(std::none_of(rows.begin(), rows.end(), [](const DerateRow& row) { return row.pin.rfind("RESET_B", 0) == 0; }));
}

TEST(SequentialDerate, FileRoundTripsAndNamesTheOutput) {
  snaq::report::Derate derate{nanoseconds_and_picofarads(), {}};
  derate.rows = flip_flop_rows(flip_flop_result("slow", fresh_of), flip_flop_result("slow_hot10y", aged_of));
  auto text = snaq::report::derate_csv(derate);
  EXPECT_TRUE(contains(text, "\nsg13g2_dfrbp_1,CLK->Q,default,cell_rise,0.4,0.05,0.112,0.117,0.005\n")) << text;
  auto copy = snaq::report::parse_derate(text, derate.units, "derate");
  ASSERT_EQ(copy.rows.size(), 24u);
  auto increase = snaq::report::increase_table(copy, "sg13g2_dfrbp_1", "RESET_B->Q", "default", "cell_fall");
  EXPECT_NEAR(increase.lookup(0.1, 0.05), 0.012, 1e-12);
  EXPECT_THROW(snaq::report::increase_table(copy, "sg13g2_dfrbp_1", "RESET_B", "default", "cell_fall"), snaq::Error);

  // The largest ratio is the clear's at 0.1 ns, 0.05 pF: 139 ps aged over 127 ps fresh
  auto bounds = snaq::report::derate_bounds(copy);
  ASSERT_EQ(bounds.size(), 1u);
  EXPECT_EQ(bounds[0].pin, "RESET_B->Q");
  EXPECT_NEAR(bounds[0].factor, 139.0 / 127, 1e-9);
  EXPECT_DOUBLE_EQ(bounds[0].load, 0.05);
}

// Switching paths

namespace {

// Devices and nets of each path, as paths_of in findings_test.cpp writes them, with each
// step's held devices
std::vector<std::string> flip_flop_paths(const snaq::netlist::Subckt& subckt, const Cell& cell, const std::string& key,
                                         Transition edge) {
  auto states = snaq::characterise::side_states(cell);
  auto state = std::find_if(states.begin(), states.end(), [&](const SideState& one) { return one.key() == key; });
  if (state == states.end()) throw std::runtime_error("no state " + key);
  std::vector<std::string> lines;
  for (auto& path : snaq::report::switching_paths(subckt, cell, *state, edge)) {
    std::string line;
    for (auto& step : path) {
      line += line.empty() ? "" : " > ";
      for (size_t i = 0; i < step.devices.size(); ++i) line += (i ? "+" : "") + step.devices[i];
      line += " (" + step.net + (step.rising ? " rises" : " falls");
      for (auto& device : step.held) line += " " + device;
      line += ")";
    }
    lines.push_back(line);
  }
  return lines;
}

}  // namespace

// clkneg falls through XN2 and opens the slave gate's XP9 at once, and clkpos rises
// through XP3 and opens XN9, so net5 takes the master's level by both. XP8 holds the
// master's net4 high throughout.
TEST(SequentialPaths, ClockToQRisingThroughTheSlaveGate) {
  EXPECT_EQ(flip_flop_paths(flip_flop_netlist(), flip_flop(), "CLK->Q", rise),
            (std::vector<std::string>{
                "XN2 (clkneg falls) > XP3 (clkpos rises) > XN9 (net5 rises XP8) > XN15 (net1 falls) > "
                "XP16 (Q rises)",
                "XN2 (clkneg falls) > XP9 (net5 rises XP8) > XN15 (net1 falls) > XP16 (Q rises)"}));
}

TEST(SequentialPaths, ClockToQAndQNFalling) {
  EXPECT_EQ(flip_flop_paths(flip_flop_netlist(), flip_flop(), "CLK->Q", fall),
            (std::vector<std::string>{
                "XN2 (clkneg falls) > XP3 (clkpos rises) > XN9 (net5 falls XN8) > XP15 (net1 rises) > "
                "XN16 (Q falls)",
                "XN2 (clkneg falls) > XP9 (net5 falls XN8) > XP15 (net1 rises) > XN16 (Q falls)"}));
  EXPECT_EQ(flip_flop_paths(flip_flop_netlist(), flip_flop(), "CLK->Q_N", fall),
            (std::vector<std::string>{"XN2 (clkneg falls) > XP3 (clkpos rises) > XN9 (net5 rises XP8) > "
                                      "XN14 (Q_N falls)",
                                      "XN2 (clkneg falls) > XP9 (net5 rises XP8) > XN14 (Q_N falls)"}));
}

// With the clock low the slave's clocked inverter pulls net5 down through XN11, with
// XN10 held on by clkneg. With the clock high the edge runs through the master, and
// the slave gate that the clock holds open passes it to net5.
TEST(SequentialPaths, ClearThroughTheSlaveOrTheMaster) {
  EXPECT_EQ(flip_flop_paths(flip_flop_netlist(), flip_flop(), "RESET_B->Q:!CLK&D", fall),
            (std::vector<std::string>{"XP13 (net2 rises) > XN11 (net5 falls XN10) > XP15 (net1 rises) > "
                                      "XN16 (Q falls)"}));
  EXPECT_EQ(flip_flop_paths(flip_flop_netlist(), flip_flop(), "RESET_B->Q_N:CLK&!D", rise),
            (std::vector<std::string>{"XP7 (net6 rises) > XN8 (net4 falls) > XN9+XP9 (net5 falls XN9 XP9) > "
                                      "XP14 (Q_N rises)"}));
}

TEST(SequentialPaths, CombinationalCellKeepsItsStagePaths) {
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_xor2_1");
  auto state = snaq::characterise::side_states(xor2(), "A").front();
  auto paths = snaq::report::switching_paths(subckt, xor2(), state, rise);
  auto stages = snaq::report::switching_paths(subckt, "A", state.input_rising(rise), "X", true);
  ASSERT_EQ(paths.size(), stages.size());
  for (size_t i = 0; i < paths.size(); ++i) {
    ASSERT_EQ(paths[i].size(), stages[i].size());
    for (size_t j = 0; j < paths[i].size(); ++j) {
      EXPECT_EQ(paths[i][j].devices, stages[i][j].devices);
      EXPECT_TRUE(paths[i][j].held.empty());
    }
  }
}

TEST(SequentialPaths, SlaveGateMissingFails) {
  auto subckt = flip_flop_netlist();
  subckt.transistors.erase(std::remove_if(subckt.transistors.begin(), subckt.transistors.end(),
                                          [](auto& device) { return device.name == "XN9" || device.name == "XP9"; }),
                           subckt.transistors.end());
  auto message = error_of([&] { flip_flop_paths(subckt, flip_flop(), "CLK->Q", rise); });
  EXPECT_TRUE(contains(message, "sg13g2_dfrbp_1 CLK->Q output rising: after the edge the switch levels give Q 0 with bit 1")) << message;
}

TEST(SequentialPaths, StorageNetsNotGivenFail) {
  auto cell = flip_flop();
  cell.storage.clear();
  auto message = error_of([&] { flip_flop_paths(flip_flop_netlist(), cell, "CLK->Q", fall); });
  EXPECT_TRUE(contains(message, "before the edge the switch levels give Q no level")) << message;
}

TEST(SequentialPaths, BothRailsOnOneNetFail) {
  auto subckt = flip_flop_netlist();
  subckt.transistors.push_back({"XP99", snaq::bti::Channel::pmos, "net5", "VSS", "VDD", "VDD", "sg13_lv_pmos"});
  auto message = error_of([&] { flip_flop_paths(subckt, flip_flop(), "CLK->Q", fall); });
  EXPECT_TRUE(contains(message, "both rails pull net5")) << message;
}

// Shares and path text

namespace {

std::vector<std::string> share_names(const snaq::report::Arc& arc) {
  std::vector<std::string> names;
  for (auto& device : snaq::report::share_devices(flip_flop_netlist(), flip_flop(), arc))
    names.push_back(device.name + (device.held ? " held" : ""));
  return names;
}

// Every device of dfrbp_1 with the stress helper's stack position and a made-up shift
std::map<std::string, snaq::report::Shift> flip_flop_shifts() {
  auto positions = snaq::bti::stack_positions(flip_flop_netlist());
  std::map<std::string, snaq::report::Shift> shifts;
  for (auto& device : flip_flop_netlist().transistors) {
    bool nmos = device.channel == snaq::bti::Channel::nmos;
    shifts[device.name] = {nmos ? "nmos" : "pmos", positions.at(device.name), nmos ? 0.2 : 0.8, nmos ? 23.84 : 65.52};
  }
  return shifts;
}

}  // namespace

TEST(SequentialShares, DevicesOfTheClockAndClearArcs) {
  EXPECT_EQ(share_names(snaq::report::library_arc(flip_flop(), "CLK->Q", "default", "cell_rise")),
            (std::vector<std::string>{"XN2", "XN9", "XN15", "XP3", "XP8 held", "XP9", "XP16"}));
  EXPECT_EQ(share_names(snaq::report::library_arc(flip_flop(), "RESET_B->Q", "default", "cell_fall")),
            (std::vector<std::string>{"XN11", "XN10 held", "XN8", "XN9 held", "XN16", "XP13", "XP7", "XP9 held",
                                      "XP15"}));
}

// The slave gate's devices sit one place past net4's inverter in the BTI table
TEST(SequentialShares, PathTextOfThePreset) {
  auto shifts = flip_flop_shifts();
  auto arc = snaq::report::library_arc(flip_flop(), "RESET_B->Q_N", "default", "cell_rise");
  auto text = snaq::report::path_text(flip_flop_netlist(), flip_flop(), arc, shifts);
  EXPECT_EQ(text,
            "XP13 pmos position 1 gamma 0.8 65.52 mV > XN11 nmos position 1 gamma 0.2 23.84 mV > "
            "XP14 pmos position 1 gamma 0.8 65.52 mV; "
            "XP7 pmos position 1 gamma 0.8 65.52 mV > XN8 nmos position 1 gamma 0.2 23.84 mV > "
            "XN9 nmos position 2 gamma 0.2 23.84 mV + XP9 pmos position 2 gamma 0.8 65.52 mV > "
            "XP14 pmos position 1 gamma 0.8 65.52 mV");
  shifts.erase("XN11");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::path_text(flip_flop_netlist(), flip_flop(), arc, shifts); }),
                       "sg13g2_dfrbp_1 XN11: no shift in the BTI table"));
}

// The clear's default arc takes the slowest state in each run: fresh 100 ps with the
// clock low against 98 ps high, fully aged 104 against 107 ps, so 7 ps direct. XN11
// alone is largest with the clock low (103 ps), 3 ps; XN8 alone with it high (105 ps),
// 5 ps. Swapping the states' figures must give the same.
TEST(SequentialShares, ClearTakesTheSlowestStateOfEachRunInBothOrders) {
  auto arc = snaq::report::library_arc(flip_flop(), "RESET_B->Q", "default", "cell_fall");
  std::vector<snaq::report::ShareDevice> devices = {{"XN11", false}, {"XN8", false}};
  auto fall_of = [](double picoseconds) { return std::map<std::string, double>{{"fall", picoseconds * ps}}; };
  snaq::report::StateRuns low, high, other;
  low.fresh = {0, 100 * ps};
  low.aged = {0, 104 * ps};
  low.alone = {{"XN11", fall_of(103)}, {"XN8", fall_of(100.5)}};
  high.fresh = {0, 98 * ps};
  high.aged = {0, 107 * ps};
  high.alone = {{"XN11", fall_of(98.5)}, {"XN8", fall_of(105)}};
  other.fresh = {0, 50 * ps};
  other.aged = {0, 51 * ps};
  other.alone = {{"XN11", fall_of(50.5)}, {"XN8", fall_of(50.5)}};

  for (bool swapped : {false, true}) {
    snaq::report::CentreRuns runs;
    runs["RESET_B->Q:!CLK&!D"] = swapped ? high : low;
    runs["RESET_B->Q:CLK&!D"] = swapped ? low : high;
    runs["RESET_B->Q:!CLK&D"] = other;
    runs["RESET_B->Q:CLK&D"] = other;
    auto shares = snaq::report::arc_shares("sg13g2_dfrbp_1", arc, devices, flip_flop_shifts(), runs);
    EXPECT_NEAR(shares.direct, 7, 1e-9) << swapped;
    EXPECT_NEAR(shares.devices[0].percent, 100.0 * 3 / 7, 1e-9) << swapped;
    EXPECT_NEAR(shares.devices[1].percent, 100.0 * 5 / 7, 1e-9) << swapped;
  }

  snaq::report::CentreRuns missing;
  missing["RESET_B->Q:!CLK&!D"] = low;
  EXPECT_TRUE(contains(
      error_of([&] { snaq::report::arc_shares("sg13g2_dfrbp_1", arc, devices, flip_flop_shifts(), missing); }),
      "sg13g2_dfrbp_1/RESET_B->Q/default/cell_fall: side state RESET_B->Q:!CLK&D has no centre runs"));
}

// Findings rows

TEST(SequentialFindings, EveryArcWithItsPathAndName) {
  auto fresh = flip_flop_result("slow", fresh_of);
  auto aged = flip_flop_result("slow_hot10y", aged_of);
  auto rows = snaq::report::cell_findings(flip_flop(), fresh, aged, grid_index, nanoseconds_and_picofarads(),
                                          flip_flop_netlist(), flip_flop_shifts(), 10, {});
  ASSERT_EQ(rows.size(), 6u);
  EXPECT_EQ(rows[0].pin, "CLK->Q");
  EXPECT_EQ(rows[0].table, "cell_rise");
  EXPECT_TRUE(contains(rows[0].devices, "XN9 nmos position 2")) << rows[0].devices;
  EXPECT_EQ(rows[4].pin, "RESET_B->Q");

  // The centre of a 2x2 index is its last point: 0.4 ns, 0.05 pF, 127 + 40 ps fresh
  EXPECT_NEAR(rows[4].centre.fresh, 167 * ps, 1e-18);
  EXPECT_NEAR(rows[4].centre.aged, 180 * ps, 1e-18);

  snaq::report::Report report;
  report.units = nanoseconds_and_picofarads();
  report.margin = 10;
  report.cells = 1;
  report.findings = rows;
  snaq::report::sort_findings(report.findings);
  auto written = snaq::report::parse_findings(snaq::report::findings_csv(report), report.units, "findings");
  ASSERT_EQ(written.size(), 6u);
  EXPECT_TRUE(std::any_of(written.begin(), written.end(),
                          [](auto& row) { return row.pin == "RESET_B->Q_N" && row.table == "cell_rise"; }));

  auto markdown = snaq::report::findings_markdown(report);
  EXPECT_TRUE(contains(markdown, "| sg13g2_dfrbp_1 | RESET_B->Q | default | cell_fall |")) << markdown;
  EXPECT_TRUE(contains(markdown, "named by its pin and the output it drives")) << markdown;
  report.findings.erase(std::remove_if(report.findings.begin(), report.findings.end(),
                                       [](auto& row) { return row.pin.find("->") != std::string::npos; }),
                        report.findings.end());
  EXPECT_FALSE(contains(snaq::report::findings_markdown(report), "flip-flop"));
}

// Playback

namespace {

const snaq::liberty::Index index_7{{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074},
                                   {0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6}};

// Surfaces in ps that bilinear interpolation reproduces exactly, slew in ns and load in pF
double fresh_ps(double slew, double load) { return 20 + 30 * slew + 400 * load + 100 * slew * load; }
double increase_ps(double slew, double load) { return 1 + 2 * slew + 10 * load + 5 * slew * load; }

// Each group's fresh offset, so that a table read from the wrong group is off by 10 ps
// or more
const std::map<std::string, double> group_offset = {{"Q CLK", 0}, {"Q_N CLK", 10}, {"Q RESET_B", 25},
                                                    {"Q_N RESET_B", 40}};

std::string table_text(const std::string& name, double offset) {
  auto list = [](const std::vector<double>& values) {
    std::string text;
    for (double value : values) text += fmt::format("{}{:g}", text.empty() ? "" : ", ", value);
    return "\"" + text + "\"";
  };
  std::string rows;
  for (double slew : index_7.slew) {
    std::vector<double> row;
    for (double load : index_7.load) row.push_back((fresh_ps(slew, load) + offset) * 1e-3);
    rows += (rows.empty() ? "" : ", ") + list(row);
  }
  return fmt::format("        {} (delay_template) {{\n          index_1 ({});\n          index_2 ({});\n"
                     "          values ({});\n        }}\n",
                     name, list(index_7.slew), list(index_7.load), rows);
}

// A fresh library of dfrbp_1 alone in the layout that the writer gives a flip-flop,
// under the kit's header at slow
snaq::liberty::Group flip_flop_library() {
  snaq::characterise::Corner corner{"slow", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"};
  auto header = snaq::liberty::read_header(snaq::liberty::read_library(corner.kit_liberty()));
  std::string text = "library (playback) {\n";
  for (auto& line : header.lines) text += "  " + line + "\n";
  text += "  cell (sg13g2_dfrbp_1) {\n";
  for (auto output : {"Q", "Q_N"}) {
    text += fmt::format("    pin ({}) {{\n      direction : output;\n", output);
    text += "      timing () {\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n";
    double offset = group_offset.at(std::string(output) + " CLK");
    text += table_text("cell_rise", offset) + table_text("cell_fall", offset) + "      }\n";
    bool clear = std::string(output) == "Q";
    text += fmt::format("      timing () {{\n        related_pin : \"RESET_B\";\n        timing_type : {};\n",
                        clear ? "clear" : "preset");
    text += table_text(clear ? "cell_fall" : "cell_rise", group_offset.at(std::string(output) + " RESET_B"));
    text += "      }\n    }\n";
  }
  text += "  }\n}\n";
  return snaq::liberty::parse(text, "flip-flop playback library");
}

snaq::report::Derate flip_flop_derate() {
  snaq::report::Derate derate{nanoseconds_and_picofarads(), {}};
  for (auto& arc : snaq::report::library_arcs(flip_flop()))
    for (double slew : index_7.slew)
      for (double load : index_7.load)
        derate.rows.push_back({"sg13g2_dfrbp_1", arc.pins(), arc.when, arc.table(), slew, load, 0, 0,
                               increase_ps(slew, load) * 1e-3});
  return derate;
}

// Direct runs on the surfaces, each state's own edges only, with one state `factor`
// times slower
snaq::checks::DirectRun direct_runs(const std::string& slow_state = "", double factor = 1) {
  return [=](const SideState& state, double slew, double load) {
    Point point;
    double offset = group_offset.at(state.output + " " + state.pin);
    double scale = state.key() == slow_state ? factor : 1;
    for (auto edge : state.output_edges())
      point.delay[edge] =
          scale * (fresh_ps(slew * 1e9, load * 1e12) + offset + increase_ps(slew * 1e9, load * 1e12)) * ps;
    return point;
  };
}

}  // namespace

TEST(SequentialPlayback, ClockAndClearArcsFromTheirOwnGroups) {
  auto comparisons =
      snaq::checks::playback_comparisons(flip_flop(), flip_flop_derate(), flip_flop_library(), direct_runs());
  ASSERT_EQ(comparisons.size(), 18u) << "six arcs at three points";
  for (auto& comparison : comparisons) {
    EXPECT_TRUE(comparison.pass) << comparison.item;
    EXPECT_NEAR(comparison.value, comparison.reference, 1e-5 * comparison.reference) << comparison.item;
  }
  EXPECT_EQ(comparisons[12].key.rfind("playback:sg13g2_dfrbp_1/RESET_B->Q/default/cell_fall/", 0), 0u)
      << comparisons[12].key;
  EXPECT_TRUE(contains(comparisons[12].item, "sg13g2_dfrbp_1 RESET_B->Q default cell_fall")) << comparisons[12].item;
}

// One clear state 6 % above the others at every point: the default arc takes it, and
// every point of that arc misses, while the preset arc of the same pin does not
TEST(SequentialPlayback, SlowestClearStateSetsTheDirectRun) {
  auto comparisons = snaq::checks::playback_comparisons(flip_flop(), flip_flop_derate(), flip_flop_library(),
                                                        direct_runs("RESET_B->Q:CLK&!D", 1.06));
  ASSERT_EQ(comparisons.size(), 18u);
  for (auto& comparison : comparisons)
    EXPECT_EQ(comparison.pass, !contains(comparison.key, "RESET_B->Q/")) << comparison.item;
}

TEST(SequentialPlayback, GroupMissingInTheFreshLibraryFails) {
  auto library = flip_flop_library();
  auto& cell = library.groups.back();
  ASSERT_EQ(cell.type, "cell");
  cell.groups.pop_back();
  EXPECT_THROW(snaq::checks::playback_comparisons(flip_flop(), flip_flop_derate(), library, direct_runs()),
               snaq::Error);
}

TEST(SequentialPlayback, FindingsCheckTakesTheSlowestClearState) {
  snaq::report::WrittenFinding finding{"sg13g2_dfrbp_1", "RESET_B->Q", "default", "cell_fall", 0.3294, 0.1296, 0, 0};
  auto run = [](double first, double second) {
    return [=](const SideState& state, double, double) {
      Point point;
      point.delay[fall] = (state.key() == "RESET_B->Q:!CLK&!D" ? first : state.key() == "RESET_B->Q:CLK&D" ? second : 30) * ps;
      return point;
    };
  };
  // Slowest aged 49 ps less slowest fresh 45 ps
  for (auto [written, pass] : {std::pair{4.0, true}, std::pair{6.1, false}, std::pair{1.9, false}}) {
    finding.centre_ps = written;
    auto comparison = snaq::checks::findings_comparison(finding, flip_flop(), nanoseconds_and_picofarads(),
                                                        run(40, 45), run(49, 47));
    EXPECT_EQ(comparison.pass, pass) << written;
    EXPECT_NEAR(comparison.reference, 4 * ps, 1e-18);
    EXPECT_EQ(comparison.key, "findings:sg13g2_dfrbp_1/RESET_B->Q/default/cell_fall");
  }
  finding.pin = "RESET_B";
  EXPECT_THROW(snaq::checks::findings_comparison(finding, flip_flop(), nanoseconds_and_picofarads(), run(40, 45),
                                                 run(49, 47)),
               snaq::Error);
}

// Centre runs of the clock arcs at slow, the clear left out to bound the time: each
// fully aged edge slower than the fresh one, and a run aged alone for every share
// device of each arc
TEST(SequentialShares, CentreRunsOfTheClockArcs) {
  Scratch scratch("snaq_flop_shares");
  const std::filesystem::path source_root = SNAQ_SOURCE_DIR;
  auto corners = snaq::characterise::read_corners(source_root / "cells/corners.toml");
  auto& corner = snaq::characterise::find_corner(corners, "slow");
  auto kit = snaq::liberty::read_library(corner.kit_liberty());
  auto header = snaq::liberty::read_header(kit);
  auto [slew, load] = snaq::liberty::index_centre(snaq::liberty::cell_index(kit, flip_flop().name), header.units,
                                                  flip_flop().name);
  auto shifts = flip_flop_shifts();
  auto runs_path = scratch.path() / "runs.json";
  auto work = [&](size_t, snaq::spice::Session& session) {
    snaq::studies::CentreBench bench(session, flip_flop(), corner, header.thresholds, flip_flop_netlist(),
                                     scratch.path(), source_root / "decks", slew, load);
    auto runs = snaq::report::centre_runs(bench, flip_flop(), {"RESET_B"}, shifts);
    snaq::write_file_atomic(runs_path, snaq::report::runs_json(runs));
  };
  auto outcomes = snaq::spice::run_pool({"dfrbp_1"}, 1, scratch.path() / "pool", work);
  ASSERT_TRUE(outcomes[0].ok) << outcomes[0].message;

  auto runs = snaq::report::parse_runs(snaq::read_file(runs_path), runs_path.string());
  EXPECT_EQ(runs.size(), 2u);
  for (auto& arc : snaq::report::library_arcs(flip_flop(), {"RESET_B"})) {
    auto& state = runs.at(arc.states.front().key());
    EXPECT_GT(state.aged[arc.edge], state.fresh[arc.edge]) << arc.name(flip_flop().name);
    auto devices = snaq::report::share_devices(flip_flop_netlist(), flip_flop(), arc);
    auto shares = snaq::report::arc_shares(flip_flop().name, arc, devices, shifts, runs);
    EXPECT_TRUE(shares.given) << arc.name(flip_flop().name);
    EXPECT_EQ(shares.devices.size(), devices.size());
  }
}
