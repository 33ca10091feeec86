#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "netlist/netlist.h"
#include "report/findings.h"
#include "report_cases.h"
#include "scratch.h"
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
