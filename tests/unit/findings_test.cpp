#include <algorithm>
#include <array>
#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/testbench.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "netlist/netlist.h"
#include "report/findings.h"
#include "report/shares.h"
#include "error_text.h"
#include "report_cases.h"
#include "scratch.h"
#include "spice/pool.h"
#include "studies/centre.h"
#include "text.h"

using namespace report_cases;
using snaq::report::Degradation;
using snaq::report::Path;

namespace {

Degradation degradation(double fresh_ps, double aged_ps) {
  Degradation point;
  point.fresh = fresh_ps * 1e-12;
  point.aged = aged_ps * 1e-12;
  return point;
}

// Stage nets, edges and devices of each path, as one line per path
std::vector<std::string> paths_of(const std::string& cell, const std::string& pin, bool input_rising,
                                  const std::string& output, bool output_rising) {
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell);
  std::vector<std::string> lines;
  for (auto& path : snaq::report::switching_paths(subckt, pin, input_rising, output, output_rising)) {
    std::string line;
    for (auto& step : path) {
      line += line.empty() ? "" : " > ";
      for (size_t i = 0; i < step.devices.size(); ++i) line += (i ? "+" : "") + step.devices[i];
      line += " (" + step.net + (step.rising ? " rises)" : " falls)");
    }
    lines.push_back(line);
  }
  return lines;
}

const snaq::liberty::Index nor3_slow_index{{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074},
                                           {0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6}};

// nor3_2 at one corner state on its slow index, each delay from `delay`
CellResult nor3_result(const std::string& state, const DelayOf& delay) {
  return result_of(nor3(), state, nor3_slow_index.slew, nor3_slow_index.load, nanoseconds_and_picofarads(), delay);
}

DelayOf flat(double picoseconds) {
  return [=](size_t, Transition, double, double) { return picoseconds * 1e-12; };
}

}  // namespace

TEST(Extremes, LargestAndSmallestInBothOrders) {
  std::vector<Degradation> rising = {degradation(100, 103), degradation(100, 107), degradation(100, 105)};
  EXPECT_EQ(snaq::report::extremes(rising), (std::pair<size_t, size_t>{1, 0}));
  std::vector<Degradation> falling = {degradation(100, 107), degradation(100, 103), degradation(100, 105)};
  EXPECT_EQ(snaq::report::extremes(falling), (std::pair<size_t, size_t>{0, 1}));
}

TEST(Extremes, PercentAndNotPicosecondsDecides) {
  // 20 ps on 400 ps is 5 %, 8 ps on 100 ps is 8 %
  std::vector<Degradation> points = {degradation(400, 420), degradation(100, 108)};
  EXPECT_EQ(snaq::report::extremes(points), (std::pair<size_t, size_t>{1, 0}));
  std::vector<Degradation> swapped = {degradation(100, 108), degradation(400, 420)};
  EXPECT_EQ(snaq::report::extremes(swapped), (std::pair<size_t, size_t>{0, 1}));
}

TEST(Margin, JustPastAndJustShort) {
  EXPECT_TRUE(snaq::report::past_margin(degradation(100, 110.001), 10));
  EXPECT_FALSE(snaq::report::past_margin(degradation(100, 109.999), 10));
}

TEST(Findings, CentreFlagAndPointsPast) {
  // Only the last slew row degrades past 10 %; the centre just short of it
  auto fresh = nor3_result("slow", flat(100));
  auto aged = nor3_result("slow_hot10y", [](size_t, Transition, double slew, double) {
    return (slew > 2e-9 ? 112 : slew > 0.3e-9 && slew < 0.4e-9 ? 109.999 : 104) * 1e-12;
  });
  auto arc = snaq::report::library_arcs(nor3()).front();
  auto finding = snaq::report::find_arc(nor3(), arc, fresh, aged, nor3_slow_index, nanoseconds_and_picofarads(), 10);
  EXPECT_FALSE(finding.centre_past);
  EXPECT_NEAR(finding.centre.percent(), 9.999, 1e-9);
  EXPECT_DOUBLE_EQ(finding.centre.slew, 0.3294);
  EXPECT_DOUBLE_EQ(finding.centre.load, 0.1296);
  EXPECT_EQ(finding.points_past, 7);
  EXPECT_EQ(finding.points, 49);
  EXPECT_NEAR(finding.largest.percent(), 12, 1e-9);
  EXPECT_DOUBLE_EQ(finding.largest.slew, 2.5074);
  EXPECT_NEAR(finding.smallest.percent(), 4, 1e-9);

  auto past = nor3_result("slow_hot10y", flat(110.001));
  EXPECT_TRUE(
      snaq::report::find_arc(nor3(), arc, fresh, past, nor3_slow_index, nanoseconds_and_picofarads(), 10).centre_past);
}

TEST(Findings, SortedByCentreLargestFirst) {
  std::vector<snaq::report::Finding> findings(3);
  findings[0].centre = degradation(100, 104);
  findings[1].centre = degradation(100, 109);
  findings[2].centre = degradation(200, 212);
  snaq::report::sort_findings(findings);
  EXPECT_NEAR(findings[0].centre.percent(), 9, 1e-9);
  EXPECT_NEAR(findings[1].centre.percent(), 6, 1e-9);
  EXPECT_NEAR(findings[2].centre.percent(), 4, 1e-9);
}

TEST(Findings, FreshDelayNotPositiveFailsNamingArcAndPoint) {
  auto fresh = nor3_result("slow", [](size_t, Transition edge, double slew, double load) {
    return (edge == snaq::characterise::fall && slew > 2e-9 && load < 2e-15 ? -3 : 100) * 1e-12;
  });
  auto aged = nor3_result("slow_hot10y", flat(105));
  auto arcs = snaq::report::library_arcs(nor3());
  try {
    for (auto& arc : arcs)
      snaq::report::find_arc(nor3(), arc, fresh, aged, nor3_slow_index, nanoseconds_and_picofarads(), 10);
    FAIL() << "a negative fresh delay must fail";
  } catch (const snaq::Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("sg13g2_nor3_2/A/default/cell_fall"), std::string::npos) << message;
    EXPECT_NE(message.find("2.5074 ns, 0.001 pF"), std::string::npos) << message;
  }
}

TEST(Findings, ArcMissingInTheAgedTablesFails) {
  auto fresh = nor3_result("slow", flat(100));
  auto aged = nor3_result("slow_hot10y", flat(105));
  aged.states.erase(aged.states.begin() + 1);
  aged.grid.points.erase(aged.grid.points.begin() + 1);
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_nor3_2");
  std::map<std::string, snaq::report::Shift> shifts;
  for (auto& device : subckt.transistors) shifts[device.name] = {"pmos", 1, 0.8, 65.52};
  try {
    snaq::report::cell_findings(nor3(), fresh, aged, nor3_slow_index, nanoseconds_and_picofarads(), subckt, shifts, 10,
                                {});
    FAIL() << "a missing arc must fail";
  } catch (const snaq::Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("B:!A&!C"), std::string::npos) << message;
    EXPECT_NE(message.find("aged tables"), std::string::npos) << message;
  }
}

TEST(Findings, GarbledTableFileFailsNamingIt) {
  Scratch scratch("snaq_findings");
  auto path = scratch.path() / "sg13g2_nor3_2.json";
  snaq::write_file_atomic(path, "{\"cell\": \"sg13g2_nor3_2\", \"states\": [");
  try {
    snaq::report::read_result(path, nor3());
    FAIL() << "a garbled table file must fail";
  } catch (const snaq::Error& error) {
    EXPECT_NE(std::string(error.what()).find(path.string()), std::string::npos) << error.what();
  }
  EXPECT_THROW(snaq::report::read_result(scratch.path() / "none.json", nor3()), snaq::Error);
}

TEST(Findings, FileRoundTripsAndMustBeSorted) {
  snaq::report::Report report;
  report.units = nanoseconds_and_picofarads();
  report.margin = 10;
  report.cells = 1;
  auto fresh = nor3_result("slow", flat(100));
  auto aged = nor3_result("slow_hot10y", [](size_t state, Transition edge, double, double) {
    return (edge == snaq::characterise::rise ? 107 + state : 103) * 1e-12;
  });
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_nor3_2");
  std::map<std::string, snaq::report::Shift> shifts;
  for (auto& device : subckt.transistors) shifts[device.name] = {"pmos", 1, 0.8, 65.52};
  report.findings =
      snaq::report::cell_findings(nor3(), fresh, aged, nor3_slow_index, report.units, subckt, shifts, 10, {});
  snaq::report::sort_findings(report.findings);
  auto text = snaq::report::findings_csv(report);

  auto rows = snaq::report::parse_findings(text, report.units, "findings");
  ASSERT_EQ(rows.size(), 6u);
  EXPECT_EQ(rows[0].pin, "C");
  EXPECT_EQ(rows[0].table, "cell_rise");
  EXPECT_NEAR(rows[0].centre_ps, 9, 1e-9);
  EXPECT_DOUBLE_EQ(rows[0].slew, 0.3294);
  EXPECT_DOUBLE_EQ(rows[0].load, 0.1296);

  auto lines = snaq::split(text, '\n');
  std::swap(lines[1], lines[2]);
  std::string unsorted;
  for (auto& line : lines) unsorted += line + "\n";
  EXPECT_THROW(snaq::report::parse_findings(unsorted, report.units, "findings"), snaq::Error);
  EXPECT_THROW(snaq::report::parse_findings(lines[0] + "\n", report.units, "findings"), snaq::Error);

  auto markdown = snaq::report::findings_markdown(report);
  EXPECT_NE(markdown.find("| at the centre | 0 of 1 | 0 of 6 |"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("| at any index point | 0 of 1 | 0 of 6 |"), std::string::npos) << markdown;
}

TEST(Shifts, GarbledTableFails) {
  std::string header = "cell,device,type,stack_position,gamma,dvth_mv\n";
  auto shifts = snaq::report::parse_shifts(header + "sg13g2_inv_8,XP0,pmos,1,0.800000,65.5187\n", "bti");
  EXPECT_EQ(shifts.at("sg13g2_inv_8").at("XP0").stack_position, 1);
  EXPECT_THROW(snaq::report::parse_shifts(header, "bti"), snaq::Error);
  EXPECT_THROW(snaq::report::parse_shifts(header + "sg13g2_inv_8,XP0,pmos,1,0.8\n", "bti"), snaq::Error);
  EXPECT_THROW(snaq::report::parse_shifts(header + "sg13g2_inv_8,XP0,pfet,1,0.8,65.5\n", "bti"), snaq::Error);
  EXPECT_THROW(snaq::report::parse_shifts(header + "sg13g2_inv_8,XP0,pmos,1.5,0.8,65.5\n", "bti"), snaq::Error);
  EXPECT_THROW(snaq::report::parse_shifts("cell,device\n", "bti"), snaq::Error);
}

TEST(PathDevices, Xor2PinAWithBLowOutputRising) {
  EXPECT_EQ(paths_of("sg13g2_xor2_1", "A", true, "X", true),
            (std::vector<std::string>{"XN0 (net1 falls) > XP3 (X rises)"}));
}

TEST(PathDevices, Xor2PinAWithBHighOutputRising) {
  EXPECT_EQ(paths_of("sg13g2_xor2_1", "A", false, "X", true), (std::vector<std::string>{"XP2 (X rises)"}));
}

TEST(PathDevices, Buf1BothEdges) {
  EXPECT_EQ(paths_of("sg13g2_buf_1", "A", true, "X", true),
            (std::vector<std::string>{"XN0 (net1 falls) > XP1 (X rises)"}));
  EXPECT_EQ(paths_of("sg13g2_buf_1", "A", false, "X", false),
            (std::vector<std::string>{"XP0 (net1 rises) > XN1 (X falls)"}));
}

TEST(PathDevices, Nor3OneStageOnlyThePmosOfThePin) {
  EXPECT_EQ(paths_of("sg13g2_nor3_2", "A", false, "Y", true), (std::vector<std::string>{"XP0 (Y rises)"}));
  EXPECT_EQ(paths_of("sg13g2_nor3_2", "C", true, "Y", false), (std::vector<std::string>{"XN2 (Y falls)"}));
}

TEST(PathDevices, Mux2SelectThroughSbOnlyWhereTheEdgeNeedsIt) {
  // A0 high, A1 low: X falls as S rises, through Sb and net6
  EXPECT_EQ(paths_of("sg13g2_mux2_1", "S", true, "X", false),
            (std::vector<std::string>{"XN0 (Sb falls) > XP3 (net6 rises) > XN5 (X falls)"}));
  // A0 low, A1 high: X rises as S rises, through net6 alone
  EXPECT_EQ(paths_of("sg13g2_mux2_1", "S", true, "X", true),
            (std::vector<std::string>{"XN4 (net6 falls) > XP5 (X rises)"}));
}

TEST(PathDevices, NoPathToThatEdgeFails) {
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_inv_8");
  EXPECT_THROW(snaq::report::switching_paths(subckt, "A", true, "Y", true), snaq::Error);
}

TEST(PathDevices, DefaultArcListsEachStatesPath) {
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_xor2_1");
  std::map<std::string, snaq::report::Shift> shifts;
  for (auto& device : subckt.transistors) shifts[device.name] = {"nmos", 1, 0.2, 23.84};
  shifts["XP2"] = {"pmos", 1, 0.8, 65.52};
  shifts["XP3"] = {"pmos", 2, 0.6, 59.1};
  auto arc = snaq::report::library_arc(xor2(), "A", "default", "cell_rise");
  EXPECT_EQ(snaq::report::path_text(subckt, xor2(), arc, shifts),
            "XN0 nmos position 1 gamma 0.2 23.84 mV > XP3 pmos position 2 gamma 0.6 59.10 mV; "
            "XP2 pmos position 1 gamma 0.8 65.52 mV");
  shifts.erase("XP3");
  EXPECT_THROW(snaq::report::path_text(subckt, xor2(), arc, shifts), snaq::Error);
}

// Shares of the direct-run degradation

namespace {

using snaq::report::CentreRuns;
using snaq::report::ShareDevice;
using snaq::report::StateRuns;

// Rise and fall delays in picoseconds, as seconds
std::array<double, 2> delays(double rise_ps, double fall_ps) { return {rise_ps * 1e-12, fall_ps * 1e-12}; }

std::map<std::string, double> edges(double rise_ps, double fall_ps) {
  return {{"rise", rise_ps * 1e-12}, {"fall", fall_ps * 1e-12}};
}

std::map<std::string, double> fall_only(double fall_ps) { return {{"fall", fall_ps * 1e-12}}; }

std::map<std::string, snaq::report::Shift> nmos_shifts(const std::vector<std::string>& devices, double millivolts) {
  std::map<std::string, snaq::report::Shift> shifts;
  for (auto& device : devices) shifts[device] = {"nmos", 1, 0.2, millivolts};
  return shifts;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Share devices of an arc, each held one marked
std::vector<std::string> share_names(const snaq::netlist::Subckt& subckt, const Cell& cell,
                                     const snaq::report::Arc& arc) {
  std::vector<std::string> names;
  for (auto& device : snaq::report::share_devices(subckt, cell, arc))
    names.push_back(device.name + (device.held ? " held" : ""));
  return names;
}

// xor2_1's A fall arc with B high: XN4 switches, and B holds XN3 on
snaq::report::Arc xor2_state_arc() { return snaq::report::library_arc(xor2(), "A", "B", "cell_fall"); }

}  // namespace

TEST(Shares, OneStateByHand) {
  // 10 ps direct, 6 and 3.5 ps alone: 60 % and 35 %, 95 % in all
  auto arc = xor2_state_arc();
  CentreRuns runs;
  auto& state = runs[arc.states.front().key()];
  state.fresh = delays(200, 100);
  state.aged = delays(230, 110);
  state.alone["XN4"] = edges(210, 106);
  state.alone["XN3"] = edges(220, 103.5);
  auto shares = snaq::report::arc_shares("sg13g2_xor2_1", arc, {{"XN4", false}, {"XN3", true}},
                                         nmos_shifts({"XN4", "XN3"}, 23.84), runs);
  EXPECT_TRUE(shares.given);
  EXPECT_NEAR(shares.direct, 10, 1e-9);
  ASSERT_EQ(shares.devices.size(), 2u);
  EXPECT_EQ(shares.devices[0].device, "XN4");
  EXPECT_FALSE(shares.devices[0].held);
  EXPECT_NEAR(shares.devices[0].picoseconds, 6, 1e-9);
  EXPECT_NEAR(shares.devices[0].percent, 60, 1e-9);
  EXPECT_TRUE(shares.devices[1].held);
  EXPECT_NEAR(shares.devices[1].percent, 35, 1e-9);
  EXPECT_NEAR(shares.sum(), 95, 1e-9);
}

TEST(Shares, DefaultArcTakesTheLargestStateOfEachRunInBothOrders) {
  // Fresh is largest in the first state (100 against 98 ps), fully aged in the second
  // (107 against 104 ps), so the direct run gives 7 ps. XN4 alone is largest in the
  // first state (103 ps), 3 ps or 42.86 %. XN3 alone is largest in the second (105 ps),
  // 5 ps or 71.43 %. Swapping the states' figures must give the same.
  auto arc = snaq::report::library_arc(xor2(), "A", "default", "cell_fall");
  ASSERT_EQ(arc.states.size(), 2u);
  auto shifts = nmos_shifts({"XN4", "XN3"}, 23.84);
  std::vector<ShareDevice> devices = {{"XN4", false}, {"XN3", false}};
  StateRuns first, second;
  first.fresh = delays(0, 100);
  first.aged = delays(0, 104);
  first.alone = {{"XN4", fall_only(103)}, {"XN3", fall_only(100.5)}};
  second.fresh = delays(0, 98);
  second.aged = delays(0, 107);
  second.alone = {{"XN4", fall_only(98.5)}, {"XN3", fall_only(105)}};

  for (bool swapped : {false, true}) {
    CentreRuns runs;
    runs[arc.states[0].key()] = swapped ? second : first;
    runs[arc.states[1].key()] = swapped ? first : second;
    auto shares = snaq::report::arc_shares("sg13g2_xor2_1", arc, devices, shifts, runs);
    EXPECT_NEAR(shares.direct, 7, 1e-9) << swapped;
    EXPECT_NEAR(shares.devices[0].percent, 100.0 * 3 / 7, 1e-9) << swapped;
    EXPECT_NEAR(shares.devices[1].percent, 100.0 * 5 / 7, 1e-9) << swapped;
    EXPECT_NEAR(shares.sum(), 100.0 * 8 / 7, 1e-9) << swapped;
  }
}

TEST(Shares, NoShareJustBelowATenthOfAPicosecond) {
  auto arc = xor2_state_arc();
  auto shifts = nmos_shifts({"XN4"}, 23.84);
  for (double direct : {0.1001, 0.0999, -0.1001, -0.0999}) {
    CentreRuns runs;
    auto& state = runs[arc.states.front().key()];
    state.fresh = delays(0, 100);
    state.aged = delays(0, 100 + direct);
    state.alone["XN4"] = fall_only(100 + direct / 2);
    auto shares = snaq::report::arc_shares("sg13g2_xor2_1", arc, {{"XN4", false}}, shifts, runs);
    bool given = std::abs(direct) > 0.1;
    EXPECT_EQ(shares.given, given) << direct;
    EXPECT_NEAR(shares.devices[0].picoseconds, direct / 2, 1e-9) << direct;
    EXPECT_NEAR(shares.devices[0].percent, given ? 50 : 0, 1e-6) << direct;
  }
}

TEST(Shares, DeviceWithoutAShiftNeedsNoRunAndHasExactlyZero) {
  auto arc = xor2_state_arc();
  auto shifts = nmos_shifts({"XN4", "XN3"}, 23.84);
  shifts["XN3"].millivolts = 0;
  CentreRuns runs;
  auto& state = runs[arc.states.front().key()];
  state.fresh = delays(0, 100);
  state.aged = delays(0, 104);
  state.alone["XN4"] = fall_only(104);
  auto shares = snaq::report::arc_shares("sg13g2_xor2_1", arc, {{"XN4", false}, {"XN3", true}}, shifts, runs);
  EXPECT_EQ(shares.devices[1].picoseconds, 0.0);
  EXPECT_EQ(shares.devices[1].percent, 0.0);
  EXPECT_NEAR(shares.devices[0].percent, 100, 1e-9);
}

TEST(Shares, DeviceOnThePathWithNoRunFailsNamingIt) {
  auto arc = xor2_state_arc();
  auto shifts = nmos_shifts({"XN4", "XN3"}, 23.84);
  CentreRuns runs;
  auto& state = runs[arc.states.front().key()];
  state.fresh = delays(0, 100);
  state.aged = delays(0, 104);
  state.alone["XN4"] = fall_only(104);
  auto message = error_of(
      [&] { snaq::report::arc_shares("sg13g2_xor2_1", arc, {{"XN4", false}, {"XN3", true}}, shifts, runs); });
  EXPECT_TRUE(contains(message, "sg13g2_xor2_1/A/B/cell_fall: XN3 has no run aged alone with A:B")) << message;

  state.alone["XN3"] = {{"rise", 104e-12}};
  message = error_of(
      [&] { snaq::report::arc_shares("sg13g2_xor2_1", arc, {{"XN4", false}, {"XN3", true}}, shifts, runs); });
  EXPECT_TRUE(contains(message, "XN3 has no fall run aged alone with A:B")) << message;
  state.alone.erase("XN3");

  shifts.erase("XN3");
  message = error_of(
      [&] { snaq::report::arc_shares("sg13g2_xor2_1", arc, {{"XN4", false}, {"XN3", true}}, shifts, runs); });
  EXPECT_TRUE(contains(message, "sg13g2_xor2_1 XN3: no shift")) << message;

  runs.clear();
  message = error_of([&] { snaq::report::arc_shares("sg13g2_xor2_1", arc, {{"XN4", false}}, shifts, runs); });
  EXPECT_TRUE(contains(message, "side state A:B has no centre runs")) << message;
}

TEST(Shares, RunsFileRoundTripsAndGarbledOnesFail) {
  CentreRuns runs;
  runs["A:B"].fresh = delays(70.1, 40.2);
  runs["A:B"].aged = delays(140.3, 80.4);
  runs["A:B"].alone["XN3"] = edges(70.1, 52.25);
  auto back = snaq::report::parse_runs(snaq::report::runs_json(runs), "runs");
  EXPECT_EQ(back.at("A:B").aged, runs.at("A:B").aged);
  EXPECT_EQ(back.at("A:B").alone.at("XN3"), runs.at("A:B").alone.at("XN3"));

  auto parse = [](const std::string& text) { return error_of([&] { snaq::report::parse_runs(text, "runs"); }); };
  EXPECT_TRUE(contains(parse(R"({"A:B": {"fresh": [1, 2], "alone": {}}})"), "side state A:B"));
  EXPECT_TRUE(contains(parse(R"({"A:B": {"fresh": [1], "aged": [1, 2], "alone": {}}})"), "not a pair"));
  EXPECT_TRUE(contains(parse(R"({"A:B": {"fresh": [1, 2], "aged": [1, 2], "alone": [3, 4]}})"), "not an object"));
  EXPECT_TRUE(contains(parse(R"({"A:B": {"fresh": [1, 2], "aged": [1, 2], "alone": {"XN3": [3, 4]}}})"),
                       "not delays by edge"));
  EXPECT_TRUE(contains(parse(R"({"A:B": {"fresh": [1, 2], "aged": [1, 2], "alone": {"XN3": {"up": 3}}}})"),
                       "not a rise or fall delay"));
  EXPECT_TRUE(contains(parse("{}"), "no side states"));
  EXPECT_TRUE(contains(parse(R"({"A:B": )"), "centre runs runs do not read"));
}

TEST(ShareDevices, SeriesDevicesThatASideInputHoldsOn) {
  auto nand2 = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_nand2_1");
  Cell nand2_cell{"sg13g2_nand2_1", {"A", "B"}, "Y", snaq::characterise::Function::parse("!(A&B)")};
  auto fall =
      snaq::report::share_devices(nand2, nand2_cell, snaq::report::library_arc(nand2_cell, "A", "default", "cell_fall"));
  ASSERT_EQ(fall.size(), 2u);
  EXPECT_EQ(fall[0].name, "XN1");
  EXPECT_TRUE(fall[0].held);
  EXPECT_EQ(fall[1].name, "XN0");
  EXPECT_FALSE(fall[1].held);
  auto rise =
      snaq::report::share_devices(nand2, nand2_cell, snaq::report::library_arc(nand2_cell, "A", "default", "cell_rise"));
  ASSERT_EQ(rise.size(), 1u);
  EXPECT_EQ(rise[0].name, "XP0");

  // nor3_2's C device sits next to the output, and A and B hold the two towards VDD on
  auto nor3_subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_nor3_2");
  EXPECT_EQ(share_names(nor3_subckt, nor3(), snaq::report::library_arc(nor3(), "C", "default", "cell_rise")),
            (std::vector<std::string>{"XP2", "XP1 held", "XP0 held"}));
}

TEST(ShareDevices, HeldDeviceInTheSecondStage) {
  // A rises with B low: net1 falls through XN0, and X rises through XP3 in series with
  // XP4, which B holds on. The default arc adds XP2 of the state with B high.
  auto xor2_subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_xor2_1");
  EXPECT_EQ(share_names(xor2_subckt, xor2(), snaq::report::library_arc(xor2(), "A", "!B", "cell_rise")),
            (std::vector<std::string>{"XN0", "XP4 held", "XP3"}));
  EXPECT_EQ(share_names(xor2_subckt, xor2(), snaq::report::library_arc(xor2(), "A", "default", "cell_rise")),
            (std::vector<std::string>{"XN0", "XP2", "XP4 held", "XP3"}));
}

// The share of nand2_1's XN1, the device at VSS that B holds on, on the fall arc of A
// at slow at the centre of the kit's index, against a second simulation of netlists
// written fresh, fully aged and with XN1 alone, each in a deck of its own at the centre
// step. The findings give XN1 about 30 % and XN0 about 70 %, so a share of the wrong
// device, or a factor of 2, falls far outside 0.05 points.
TEST(Shares, RailDeviceOfNand2AgainstWrittenNetlists) {
  Scratch scratch("snaq_shares");
  const std::filesystem::path source_root = SNAQ_SOURCE_DIR;
  auto cells = snaq::characterise::read_cells(source_root / "cells/cells.toml");
  auto corners = snaq::characterise::read_corners(source_root / "cells/corners.toml");
  auto& cell = snaq::characterise::find_cell(cells, "sg13g2_nand2_1");
  auto& corner = snaq::characterise::find_corner(corners, "slow");
  auto kit = snaq::liberty::read_library(corner.kit_liberty());
  auto header = snaq::liberty::read_header(kit);
  auto index = snaq::liberty::cell_index(kit, cell.name);
  double slew = index.slew[index.slew.size() / 2] * header.units.time;
  double load = index.load[index.load.size() / 2] * header.units.capacitance;
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell.name);
  std::map<std::string, snaq::report::Shift> shifts = {{"XP0", {"pmos", 1, 0.8, 65.52}},
                                                        {"XP1", {"pmos", 1, 0.8, 65.52}},
                                                        {"XN0", {"nmos", 2, 0.2, 23.84}},
                                                        {"XN1", {"nmos", 1, 0.2, 23.84}}};
  std::map<std::string, double> every;
  for (auto& [device, shift] : shifts) every[device] = shift.millivolts / 1000;
  std::map<std::string, std::string> netlists = {
      {"fresh", snaq::netlist::write_fresh(subckt)},
      {"aged", snaq::netlist::write_aged(subckt, every, "a test")},
      {"alone", snaq::netlist::write_aged(subckt, {{"XN1", every.at("XN1")}}, "a test")}};
  auto arc = snaq::report::library_arc(cell, "A", "default", "cell_fall");
  auto runs_path = scratch.path() / "runs.json";
  auto written_path = scratch.path() / "written.json";

  auto work = [&](size_t, snaq::spice::Session& session) {
    double step = 0;
    {
      snaq::studies::CentreBench bench(session, cell, corner, header.thresholds, subckt, scratch.path(),
                                       source_root / "decks", slew, load);
      auto runs = snaq::report::centre_runs(bench, cell, {"B"}, shifts);
      snaq::write_file_atomic(runs_path, snaq::report::runs_json(runs));
      step = bench.step(arc.states.front());
    }
    session.clear();
    std::string written = "{";
    for (auto& [name, text] : netlists) {
      auto netlist = scratch.path() / (name + ".sp");
      snaq::write_file_atomic(netlist, text);
      snaq::characterise::Testbench testbench(session, cell, corner, header.thresholds, netlist, source_root / "decks");
      auto point = testbench.timing_at_step(arc.states.front(), slew, load, {1e-9, 1e-9}, step);
      written += fmt::format("{}\"{}\": {:.17g}", written.size() > 1 ? ", " : "", name, point.delay[arc.edge]);
      session.clear();
    }
    snaq::write_file_atomic(written_path, written + "}");
  };
  auto outcomes = snaq::spice::run_pool({"nand2_1"}, 1, scratch.path() / "pool", work);
  ASSERT_TRUE(outcomes[0].ok) << outcomes[0].message;

  auto runs = snaq::report::parse_runs(snaq::read_file(runs_path), runs_path.string());
  auto devices = snaq::report::share_devices(subckt, cell, arc);
  auto shares = snaq::report::arc_shares(cell.name, arc, devices, shifts, runs);
  ASSERT_EQ(shares.devices.size(), 2u);
  ASSERT_EQ(shares.devices[0].device, "XN1");
  EXPECT_TRUE(shares.devices[0].held);

  auto delay = nlohmann::json::parse(snaq::read_file(written_path));
  double fresh = delay.at("fresh").get<double>(), aged = delay.at("aged").get<double>();
  double second = 100 * (delay.at("alone").get<double>() - fresh) / (aged - fresh);
  EXPECT_NEAR(shares.devices[0].percent, second, 0.05);
  EXPECT_NEAR(shares.direct, (aged - fresh) * 1e12, 0.05);
  EXPECT_GT(shares.devices[1].percent, 1.5 * shares.devices[0].percent);
}

TEST(Shares, MarkdownGivesEachDeviceAndTheSumOrSaysWhyNot) {
  snaq::report::Report report;
  report.units = nanoseconds_and_picofarads();
  report.margin = 10;
  report.cells = 1;
  snaq::report::Finding finding;
  finding.cell = "sg13g2_nand2_1";
  finding.pin = "A";
  finding.when = "default";
  finding.table = "cell_fall";
  finding.centre = finding.largest = finding.smallest = degradation(600, 640);
  finding.shares = {40.29, true, {{"XN1", true, 12.05, 29.9}, {"XN0", false, 28.11, 69.77}}};
  report.findings = {finding};
  finding.cell = "sg13g2_inv_8";
  finding.shares = {0.05, false, {{"XN0", false, 0.05, 0}}};
  report.findings.push_back(finding);

  auto markdown = snaq::report::findings_markdown(report);
  EXPECT_TRUE(contains(markdown, "| XN1 held on 29.9 % (12.05 ps), XN0 69.8 % (28.11 ps), sum 99.7 % of 40.29 ps |"))
      << markdown;
  EXPECT_TRUE(contains(markdown, "| XN0 0.05 ps, no share at 0.05 ps |")) << markdown;
  EXPECT_TRUE(contains(markdown, "a twenty-fifth of its fresh output edges and delays")) << markdown;
  EXPECT_TRUE(contains(markdown, "below 0.1 ps in magnitude")) << markdown;
}

// The release's cells too, whose findings CI never writes: every library arc of every
// cell in the cell list gets its share devices, with at least one that switches
TEST(ShareDevices, EveryArcOfEveryListedCell) {
  const std::filesystem::path source_root = SNAQ_SOURCE_DIR;
  for (auto& cell : snaq::characterise::read_cells(source_root / "cells/cells.toml")) {
    auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell.name);
    for (auto& arc : snaq::report::library_arcs(cell)) {
      std::vector<ShareDevice> devices;
      EXPECT_NO_THROW(devices = snaq::report::share_devices(subckt, cell, arc)) << arc.name(cell.name);
      EXPECT_TRUE(std::any_of(devices.begin(), devices.end(), [](auto& device) { return !device.held; }))
          << arc.name(cell.name);
    }
  }
}
