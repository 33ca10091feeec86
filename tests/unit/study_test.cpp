#include <cmath>
#include <filesystem>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "bti/model.h"
#include "bti/stress.h"
#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "checks/checks.h"
#include "error_text.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "netlist/netlist.h"
#include "scratch.h"
#include "spice/pool.h"
#include "spice/vectors.h"
#include "studies/centre.h"
#include "studies/reference.h"
#include "studies/settings.h"
#include "studies/stack_aware.h"
#include "text.h"

namespace fs = std::filesystem;
using namespace snaq;
using characterise::fall;
using characterise::rise;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;

const std::string settings_head = R"(
corner = "typ"
years = 10
temperature = 125
duty = 0.5
frequencies_mhz = [83.33]
recursion_us = 1
)";

const std::string small_settings = settings_head + R"(
[[figure]]
name = "Fig. 8"
section = "IV-B"
kind = "location"
rows = [{ gate = "NAND N1", cell = "sg13g2_nand2_1", devices = ["XN1"], place = "at the rail", percent = 3.10 }]
)";

std::string with(const std::string& from, const std::string& to) {
  std::string text = small_settings;
  auto place = text.find(from);
  if (place == std::string::npos) throw std::runtime_error("no " + from + " in the small settings");
  return text.replace(place, from.size(), to);
}

netlist::Subckt kit_subckt(const std::string& cell) { return netlist::read_subckt(netlist::kit_netlist(), cell); }

netlist::Subckt own_subckt(const std::string& cell) {
  return netlist::read_subckt(source_root / "cells/studies.sp", cell);
}

std::vector<bti::TransistorStress> nand2_stresses() {
  auto subckt = kit_subckt("sg13g2_nand2_1");
  std::vector<bti::TransistorStress> stresses;
  for (auto& transistor : subckt.transistors) stresses.push_back({transistor.name, transistor.channel, 1, 0.5});
  return stresses;
}

studies::CellRuns two_states(double first, double second) {
  studies::CellRuns runs;
  runs.cell = "sg13g2_nand2_1";
  runs.states = {"A", "B"};
  runs.fresh = {{"A", {100e-12, 50e-12}}, {"B", {100e-12, 50e-12}}};
  runs.aged["NBTI"] = {{"A", {{"rise", 100e-12 * (1 + first)}, {"fall", 50e-12}}},
                       {"B", {{"rise", 100e-12 * (1 + second)}, {"fall", 50e-12}}}};
  return runs;
}

}  // namespace

TEST(StudySettings, CommittedSettingsAreRead) {
  auto settings = studies::read_settings(source_root / "studies/reference.toml");
  EXPECT_EQ(settings.corner, "typ");
  EXPECT_EQ(settings.years, 10);
  EXPECT_EQ(settings.temperature, 125);
  EXPECT_EQ(settings.duty, 0.5);
  EXPECT_EQ(settings.recursion_seconds, 1e-6);
  ASSERT_EQ(settings.frequencies.size(), 3u);
  EXPECT_NEAR(settings.frequencies[1], 166.66e6, 1);
  auto cells = studies::read_study_cells(source_root / "cells/cells.toml", source_root / "cells/studies.toml");
  for (auto& name : studies::figure_cells(settings)) EXPECT_NO_THROW(studies::find_study_cell(cells, name)) << name;
}

TEST(StudySettings, GarbledSettingsFailNamingTheField) {
  EXPECT_NO_THROW(studies::parse_settings(small_settings, "small"));
  auto refused = [](const std::string& from, const std::string& to, const std::string& named) {
    auto message = error_of([&] { studies::parse_settings(with(from, to), "small"); });
    return message.find(named) != std::string::npos;
  };
  EXPECT_TRUE(refused("duty = 0.5", "duty = 1.2", "'duty'"));
  EXPECT_TRUE(refused("duty = 0.5", "duty = \"half\"", "'duty'"));
  EXPECT_TRUE(refused("years = 10", "years = 0", "'years'"));
  EXPECT_TRUE(refused("temperature = 125", "temperature = 126", "'temperature'"));
  EXPECT_TRUE(refused("corner = \"typ\"", "coroner = \"typ\"", "'coroner'"));
  EXPECT_TRUE(refused("kind = \"location\"", "kind = \"place\"", "'place'"));
  EXPECT_TRUE(refused("percent = 3.10", "percentage = 3.10", "'percentage'"));
  EXPECT_TRUE(refused("devices = [\"XN1\"]", "devices = []", "'devices'"));
  EXPECT_TRUE(refused("[83.33]", "[0]", "frequencies_mhz"));
  EXPECT_TRUE(refused("recursion_us = 1", "recursion_us = 1 =", "small"));
}

TEST(StudySettings, CellsNotInEitherListFail) {
  auto cells = studies::read_study_cells(source_root / "cells/cells.toml", source_root / "cells/studies.toml");
  EXPECT_NE(error_of([&] { studies::find_study_cell(cells, "nokit_nand2_1"); }).find("nokit_nand2_1"),
            std::string::npos);
  EXPECT_EQ(studies::find_study_cell(cells, "snaq_fig9_1").index_from, "sg13g2_a221oi_1");
  EXPECT_EQ(studies::find_study_cell(cells, "sg13g2_inv_1").index_from, "sg13g2_inv_1");
}

TEST(StudyStacks, SeriesCountsOfTheTableIGates) {
  auto counts = [](const netlist::Subckt& subckt) {
    auto stacks = studies::stacks_of(subckt, "Y");
    return std::pair{stacks.pmos_series, stacks.nmos_series};
  };
  EXPECT_EQ(counts(kit_subckt("sg13g2_a221oi_1")), (std::pair{3, 1}));
  EXPECT_EQ(counts(kit_subckt("sg13g2_o21ai_1")), (std::pair{2, 2}));
  EXPECT_EQ(counts(kit_subckt("sg13g2_nand2_1")), (std::pair{1, 2}));
  EXPECT_EQ(counts(kit_subckt("sg13g2_nor2_1")), (std::pair{2, 1}));
  EXPECT_EQ(counts(own_subckt("snaq_o31ai_1")), (std::pair{3, 2}));
  EXPECT_EQ(counts(own_subckt("snaq_fig9_1")), (std::pair{3, 2}));
}

TEST(StudyRows, ACellTheFigureCannotUseFailsNamingIt) {
  auto settings = studies::parse_settings(small_settings, "small");
  auto& figure = settings.figures.front();
  auto row = figure.rows.front();
  EXPECT_NO_THROW(studies::check_row(figure, row, kit_subckt("sg13g2_nand2_1"), "Y"));
  row.devices = {"XN7"};
  auto message = error_of([&] { studies::check_row(figure, row, kit_subckt("sg13g2_nand2_1"), "Y"); });
  EXPECT_NE(message.find("sg13g2_nand2_1"), std::string::npos) << message;
  EXPECT_NE(message.find("XN7"), std::string::npos) << message;
  row.devices = {"XN1", "XP1"};
  EXPECT_NE(error_of([&] { studies::check_row(figure, row, kit_subckt("sg13g2_nand2_1"), "Y"); }).find("mixes"),
            std::string::npos);

  studies::Figure table{"Table I", "V-A", studies::FigureKind::stack, {}};
  studies::FigureRow oai;
  oai.cell = "sg13g2_o21ai_1";
  oai.pmos_series = 3;
  oai.nmos_series = 2;
  message = error_of([&] { studies::check_row(table, oai, kit_subckt("sg13g2_o21ai_1"), "Y"); });
  EXPECT_NE(message.find("Table I cannot use sg13g2_o21ai_1"), std::string::npos) << message;
  oai.pmos_series = 2;
  EXPECT_NO_THROW(studies::check_row(table, oai, kit_subckt("sg13g2_o21ai_1"), "Y"));
}

TEST(StudyAgeings, EachNeededOnceAndOneReadingAtTheStudyDuty) {
  auto settings = studies::read_settings(source_root / "studies/reference.toml");
  std::vector<std::string> keys;
  for (auto& ageing : studies::ageings_of(settings, "sg13g2_nor2_1")) keys.push_back(ageing.key());
  std::vector<std::string> expected = {
      "NBTI at 50 % single_pair",   "PBTI at 50 % single_pair",   "both at 50 % single_pair",
      "NBTI at 20 % single_pair",   "PBTI at 20 % single_pair",   "NBTI at 20 % per_cycle",
      "PBTI at 20 % per_cycle",     "NBTI at 80 % single_pair",   "PBTI at 80 % single_pair",
      "NBTI at 80 % per_cycle",     "PBTI at 80 % per_cycle",     "alone XP0 at 50 % single_pair",
      "alone XP1 at 50 % single_pair"};
  EXPECT_EQ(keys, expected);
}

// NBTI alone shifts every PMOS and sets every NMOS source to 0 V, and PBTI alone the
// reverse, on the deck that the study's runs alter
TEST(StudyAgeings, NbtiOnlyLeavesEveryNmosSourceAtZeroAndPbtiEveryPmos) {
  auto subckt = kit_subckt("sg13g2_nand2_1");
  bti::Model model(bti::kit_oxide());
  double seconds = bti::seconds_from_years(10);
  for (auto mechanism : {studies::Mechanism::nbti, studies::Mechanism::pbti}) {
    auto shifts = studies::ageing_shifts(nand2_stresses(), model, seconds, 125, {mechanism, {}, 0.5}, subckt.name);
    auto commands = studies::shift_commands(subckt, shifts);
    for (size_t place = 0; place < subckt.transistors.size(); ++place) {
      auto& transistor = subckt.transistors[place];
      bool zero = commands[place].find("dc = 0.000000e+00") != std::string::npos;
      bool shifted = (mechanism == studies::Mechanism::nbti) == (transistor.channel == bti::Channel::pmos);
      EXPECT_EQ(zero, !shifted) << studies::mechanism_name(mechanism) << " " << commands[place];
    }
  }
  auto both = studies::ageing_shifts(nand2_stresses(), model, seconds, 125, {studies::Mechanism::both, {}, 0.5},
                                     subckt.name);
  EXPECT_EQ(both.size(), 4u);
  EXPECT_NEAR(both.at("XP0"), 53.16e-3, 1e-9);
}

// The NMOS shift at the calibration point by hand: chi of a half, and the thicker
// oxide of the kit's NMOS, 0.5 * 53.16 mV * 2.2404 / 1.9704 = 30.22 mV
TEST(StudyAgeings, NmosShiftByHand) {
  auto oxide = bti::kit_oxide();
  EXPECT_NEAR(oxide.nmos_thickness * 1e9, 2.2404, 1e-4);
  EXPECT_NEAR(oxide.pmos_thickness * 1e9, 1.9704, 1e-4);
  bti::Model model(oxide);
  auto shifts = studies::ageing_shifts(nand2_stresses(), model, bti::seconds_from_years(10), 125,
                                       {studies::Mechanism::pbti, {}, 0.5}, "sg13g2_nand2_1");
  EXPECT_NEAR(shifts.at("XN0") * 1e3, 0.5 * 53.16 * 2.2404 / 1.9704, 0.005);
}

TEST(StudyAgeings, DeviceAloneGetsItsOwnShiftAndAnUnstressedOneFails) {
  auto stresses = nand2_stresses();
  bti::Model model(bti::kit_oxide());
  double seconds = bti::seconds_from_years(10);
  auto alone = studies::ageing_shifts(stresses, model, seconds, 125, {studies::Mechanism::both, {"XN1"}, 0.5},
                                      "sg13g2_nand2_1");
  EXPECT_EQ(alone.size(), 1u);
  EXPECT_NEAR(alone.at("XN1"), model.shift(bti::Channel::nmos, 0.5, seconds, 125), 1e-15);
  stresses[2].gamma = 0;
  auto message = error_of([&] {
    studies::ageing_shifts(stresses, model, seconds, 125, {studies::Mechanism::both, {stresses[2].name}, 0.5},
                           "sg13g2_nand2_1");
  });
  EXPECT_NE(message.find("never stressed"), std::string::npos) << message;
  EXPECT_NE(error_of([&] {
              studies::ageing_shifts(stresses, model, seconds, 125, {studies::Mechanism::both, {"XN9"}, 0.5},
                                     "sg13g2_nand2_1");
            }).find("XN9"),
            std::string::npos);
}

TEST(StudyWorst, LargestStateInBothOrdersAndTheFirstOfATie) {
  EXPECT_EQ(studies::worst_increase(two_states(0.10, 0.20), "NBTI", rise).state, "B");
  EXPECT_EQ(studies::worst_increase(two_states(0.20, 0.10), "NBTI", rise).state, "A");
  EXPECT_EQ(studies::worst_increase(two_states(0.15, 0.15), "NBTI", rise).state, "A");
  auto worst = studies::worst_increase(two_states(0.10, 0.20), "NBTI", rise);
  EXPECT_NEAR(worst.percent, 20, 1e-9);
  EXPECT_NEAR(worst.picoseconds, 20, 1e-9);
  EXPECT_NEAR(studies::worst_increase(two_states(0.10, 0.20), "NBTI", fall).percent, 0, 1e-12);
}

TEST(StudyWorst, MissingRunOrFreshDelayNotAboveZeroFails) {
  auto runs = two_states(0.1, 0.2);
  EXPECT_NE(error_of([&] { studies::worst_increase(runs, "PBTI", fall); }).find("PBTI"), std::string::npos);
  runs.aged["NBTI"].erase("B");
  EXPECT_NE(error_of([&] { studies::worst_increase(runs, "NBTI", rise); }).find("B has no aged run"),
            std::string::npos);
  runs = two_states(0.1, 0.2);
  runs.aged["NBTI"]["B"].erase("fall");
  EXPECT_NE(error_of([&] { studies::worst_increase(runs, "NBTI", fall); }).find("B has no aged fall run"),
            std::string::npos);
  runs = two_states(0.1, 0.2);
  runs.fresh["A"][rise] = 0;
  EXPECT_NE(error_of([&] { studies::worst_increase(runs, "NBTI", rise); }).find("not positive"), std::string::npos);
}

TEST(StudyBound, FivePercentOrTwoPicoseconds) {
  EXPECT_TRUE(studies::within_study_bound(104.9e-12, 100e-12));
  EXPECT_FALSE(studies::within_study_bound(105.1e-12, 100e-12));
  EXPECT_FALSE(studies::within_study_bound(94.9e-12, 100e-12));
  EXPECT_TRUE(studies::within_study_bound(11.9e-12, 10e-12));
  EXPECT_FALSE(studies::within_study_bound(12.1e-12, 10e-12));
  EXPECT_FALSE(studies::within_study_bound(7.9e-12, 10e-12));
}

TEST(StudyRuns, RoundTripAndGarbledFileFails) {
  auto runs = two_states(0.1, 0.2);
  runs.shifts["NBTI"] = {{"XP0", 0.05}};
  runs.stress_fractions["0.5"] = {{"XP0", 0.5}};
  auto back = studies::cell_runs_from_json(studies::to_json(runs), "runs");
  EXPECT_EQ(back.states, runs.states);
  EXPECT_EQ(back.aged, runs.aged);
  EXPECT_EQ(back.shifts, runs.shifts);
  auto json = studies::to_json(runs);
  json.erase("fresh");
  EXPECT_NE(error_of([&] { studies::cell_runs_from_json(json, "runs.json"); }).find("runs.json"), std::string::npos);
}

TEST(StackAwareReport, LargestChangeInBothOrdersAndInMagnitude) {
  studies::ArcUnderRules small{"c", "A", "", "cell_rise", 100e-12, {110e-12, 109e-12}};
  studies::ArcUnderRules large{"c", "B", "", "cell_rise", 100e-12, {110e-12, 105e-12}};
  EXPECT_EQ(studies::largest_change({small, large}), 1u);
  EXPECT_EQ(studies::largest_change({large, small}), 0u);
  studies::ArcUnderRules rise_up{"c", "C", "", "cell_rise", 100e-12, {110e-12, 116e-12}};
  EXPECT_EQ(studies::largest_change({large, rise_up}), 1u);
  EXPECT_NEAR(rise_up.change(), 6, 1e-9);
  EXPECT_THROW(studies::largest_change({}), Error);
}

TEST(StackAwareReport, CellsWithAStack) {
  EXPECT_FALSE(studies::has_stack(kit_subckt("sg13g2_inv_8")));
  EXPECT_FALSE(studies::has_stack(kit_subckt("sg13g2_buf_1")));
  EXPECT_TRUE(studies::has_stack(kit_subckt("sg13g2_nand2_1")));
  EXPECT_TRUE(studies::has_stack(kit_subckt("sg13g2_mux2_1")));
}

// Unequal aged delays under the two rules, so a swapped column shows
TEST(StackAwareReport, ArcAndDeviceTablesByHand) {
  studies::StackAware study;
  study.first_line = "hand";
  study.state = "slow_hot10y";
  study.arcs = {{"sg13g2_nand2_1", "B", "A", "cell_fall", 50e-12, {52e-12, 53e-12}},
                {"sg13g2_nand2_1", "A", "B", "cell_rise", 100e-12, {110e-12, 104e-12}}};
  study.devices = {{"sg13g2_nand2_1", "XP0", "pmos", 1, {0.5, 0.25}, {53.16, 40}}};
  auto text = studies::stack_aware_markdown(study);

  auto has = [&](const std::string& part) { return text.find(part) != std::string::npos; };
  EXPECT_TRUE(has("The largest change to an arc's degradation at the centre is -6.00 percentage points, on "
                  "sg13g2_nand2_1 A B cell_rise (10.00 % under the gate-only rule, 4.00 % stack aware)."))
      << text;
  EXPECT_TRUE(has("|---|---|---|---|--:|--:|--:|--:|\n"
                  "| sg13g2_nand2_1 | A | B | cell_rise | 100.00 ps | 10.00 ps, 10.00 % | 4.00 ps, 4.00 % | -6.00 |\n"
                  "| sg13g2_nand2_1 | B | A | cell_fall | 50.00 ps | 2.00 ps, 4.00 % | 3.00 ps, 6.00 % | +2.00 |\n"))
      << text;
  EXPECT_TRUE(has("| sg13g2_nand2_1 | XP0 | pmos | 1 | 0.5000 | 0.2500 | 53.16 mV | 40.00 mV |\n")) << text;

  study.arcs.clear();
  EXPECT_THROW(studies::stack_aware_markdown(study), Error);
}

// The gates of our own: every input vector's output against the function at typ, from
// the operating points that the stress also reads, and the aged netlist's sense by the
// existing check
TEST(OwnGates, FunctionByOperatingPointAndSenseAtTypical) {
  Scratch scratch("snaq_own_gates");
  auto cells = studies::read_study_cells(source_root / "cells/cells.toml", source_root / "cells/studies.toml");
  auto corners = characterise::read_corners(source_root / "cells/corners.toml");
  auto& corner = characterise::find_corner(corners, "typ");
  auto kit = liberty::read_library(corner.kit_liberty());
  auto header = liberty::read_header(kit);
  std::vector<std::string> names = {"snaq_fig9_1", "snaq_o31ai_1"};
  auto outcomes = spice::run_pool(names, 2, scratch.path() / "runs", [&](size_t job, spice::Session& session) {
    auto& study_cell = studies::find_study_cell(cells, names[job]);
    auto& cell = study_cell.cell;
    auto subckt = own_subckt(cell.name);
    auto fresh = scratch.path() / (cell.name + ".sp");
    write_file_atomic(fresh, netlist::write_fresh(subckt));
    auto points = spice::run_vectors(session, cell, corner, subckt, fresh, source_root / "decks");
    if (points.size() != (1u << cell.inputs.size())) throw Error("not every input vector was run");

    std::map<std::string, double> shifts;
    for (auto& transistor : subckt.transistors) shifts[transistor.name] = 0.04;
    auto aged = scratch.path() / (cell.name + ".aged.sp");
    write_file_atomic(aged, netlist::write_aged(subckt, shifts, "a test"));
    auto index = liberty::cell_index(kit, study_cell.index_from);
    auto comparisons = checks::sense_check(session, cell, corner, header.thresholds, fresh, aged, source_root / "decks",
                                           index.slew[3] * header.units.time, index.load[3] * header.units.capacitance);
    for (auto& comparison : comparisons)
      if (!comparison.pass) throw Error(comparison.key + " " + comparison.item);
  });
  for (size_t job = 0; job < names.size(); ++job) EXPECT_TRUE(outcomes[job].ok) << names[job] << ": " << outcomes[job].message;
}

TEST(StudyAgeings, EachAgeingRunsTheEdgesItSlows) {
  auto subckt = kit_subckt("sg13g2_nand2_1");
  using Edges = std::vector<characterise::Transition>;
  EXPECT_EQ(studies::edges_of({studies::Mechanism::nbti, {}, 0.5}, subckt), (Edges{rise}));
  EXPECT_EQ(studies::edges_of({studies::Mechanism::pbti, {}, 0.5}, subckt), (Edges{fall}));
  EXPECT_EQ(studies::edges_of({studies::Mechanism::both, {}, 0.5}, subckt), (Edges{rise, fall}));
  EXPECT_EQ(studies::edges_of({studies::Mechanism::both, {"XN1"}, 0.5}, subckt), (Edges{fall}));
  EXPECT_EQ(studies::edges_of({studies::Mechanism::both, {"XP0"}, 0.5}, subckt), (Edges{rise}));
  EXPECT_THROW(studies::edges_of({studies::Mechanism::both, {"XN9"}, 0.5}, subckt), Error);
}

namespace {

// Delays in ps of one state: fresh rise and fall, then aged runs by ageing key
studies::CellRuns hand_runs(const std::string& cell, const std::vector<std::string>& states) {
  studies::CellRuns runs;
  runs.cell = cell;
  runs.states = states;
  for (auto& state : states) runs.fresh[state] = {100e-12, 50e-12};
  return runs;
}

void aged(studies::CellRuns& runs, const std::string& ageing, const std::string& state, const std::string& edge,
          double picoseconds) {
  runs.aged[ageing][state][edge] = picoseconds * 1e-12;
}

}  // namespace

// The report's ratios and duty changes by hand, on runs whose delays are made up so
// that each figure comes out round: the inverter 10 % NBTI and 5 % PBTI, the NAND 12 %
// and 10 %, and its duty trend 15, 12 and 6 % NBTI (13 and 8 % per_cycle)
TEST(ReferenceReport, RatiosAndDutyChangesByHand) {
  auto settings = studies::parse_settings(settings_head + R"toml(
[[figure]]
name = "Fig. 3 (b)"
section = "III-B"
kind = "mechanism"
rows = [{ gate = "inverter", cell = "sg13g2_inv_1", nbti = 20.0, pbti = 8.0 }]

[[figure]]
name = "Fig. 4"
section = "IV-A"
kind = "mechanism"
rows = [{ gate = "NAND", cell = "sg13g2_nand2_1", nbti = 10.0, pbti = 12.0 }]

[[figure]]
name = "Fig. 6"
section = "IV-B"
kind = "duty"
rows = [
  { gate = "NAND", cell = "sg13g2_nand2_1", duty = 0.2 },
  { gate = "NAND", cell = "sg13g2_nand2_1", duty = 0.5 },
  { gate = "NAND", cell = "sg13g2_nand2_1", duty = 0.8 },
]
)toml",
                                          "hand");
  auto inverter = hand_runs("sg13g2_inv_1", {"A"});
  for (std::string mechanism : {"NBTI", "both"}) aged(inverter, mechanism + " at 50 % single_pair", "A", "rise", 110);
  for (std::string mechanism : {"PBTI", "both"}) aged(inverter, mechanism + " at 50 % single_pair", "A", "fall", 52.5);

  auto nand = hand_runs("sg13g2_nand2_1", {"A:B", "B:A"});
  auto set = [&](const std::string& ageing, const std::string& edge, double first, double second) {
    aged(nand, ageing, "A:B", edge, first);
    aged(nand, ageing, "B:A", edge, second);
  };
  set("NBTI at 50 % single_pair", "rise", 112, 111);
  set("PBTI at 50 % single_pair", "fall", 54, 55);
  set("both at 50 % single_pair", "rise", 112, 111);
  set("both at 50 % single_pair", "fall", 54, 55);
  set("NBTI at 20 % single_pair", "rise", 115, 101);
  set("NBTI at 20 % per_cycle", "rise", 101, 113);
  set("PBTI at 20 % single_pair", "fall", 52, 51);
  set("PBTI at 20 % per_cycle", "fall", 52.5, 51);
  set("NBTI at 80 % single_pair", "rise", 106, 101);
  set("NBTI at 80 % per_cycle", "rise", 108, 101);
  set("PBTI at 80 % single_pair", "fall", 51, 57);
  set("PBTI at 80 % per_cycle", "fall", 56, 51);

  studies::Reference reference;
  reference.first_line = "hand";
  reference.settings = settings;
  reference.runs = {{inverter.cell, inverter}, {nand.cell, nand}};
  reference.fit.vdd = 1.2;
  reference.fit.pmos.n = reference.fit.nmos.n = 1.5;
  reference.fit.pmos.vth = reference.fit.nmos.vth = 0.4;
  auto text = studies::reference_markdown(reference);

  auto has = [&](const std::string& line) { return text.find(line) != std::string::npos; };
  EXPECT_TRUE(has("| NAND | sg13g2_nand2_1 | 10.00 % | 12.00 % | A:B | 12.00 % | 10.00 % | B:A | 12.00 %, 10.00 % |"))
      << text;
  EXPECT_TRUE(has("| NAND | sg13g2_nand2_1 | 0.83 | 1.20 | 0.50 | 1.20 | 1.50 | 2.00 |")) << text;
  EXPECT_TRUE(has("| NAND | sg13g2_nand2_1 | 20 % | not given | 15.00 % | 13.00 % | not given | 4.00 % | 5.00 % |"))
      << text;
  EXPECT_TRUE(has("| NAND | sg13g2_nand2_1 | 50 % | not given | 12.00 % | the same by construction | not given | "
                  "10.00 % | the same by construction |"))
      << text;
  EXPECT_TRUE(has("| sg13g2_nand2_1 | 75.0 % | 41.7 % | 100.0 % | 70.0 % |")) << text;
}

// The shift over the 50 % shift by hand. single_pair: g^(1/6) / (1 + sqrt(0.5 (1 - g)))
// against 0.5^(1/6) / 1.5; per_cycle: (g / (1 + sqrt(0.5 (1 - g))))^(1/6) against (1/3)^(1/6)
TEST(ReferenceReport, ShiftRatiosOfTheDutyFiguresByHand) {
  auto settings = studies::read_settings(source_root / "studies/reference.toml");
  auto ratios = studies::shift_ratios(settings, bti::kit_oxide());
  ASSERT_EQ(ratios.size(), 2u);
  auto single_pair = [](double g) { return std::pow(g, 1.0 / 6) / (1 + std::sqrt(0.5 * (1 - g))); };
  auto per_cycle = [](double g) { return std::pow(g / (1 + std::sqrt(0.5 * (1 - g))), 1.0 / 6); };
  for (double gamma : {0.2, 0.8}) {
    EXPECT_NEAR(ratios.at(gamma)[0], single_pair(gamma) / single_pair(0.5), 1e-9) << gamma;
    EXPECT_NEAR(ratios.at(gamma)[1], per_cycle(gamma) / per_cycle(0.5), 1e-9) << gamma;
  }
  EXPECT_NEAR(ratios.at(0.2)[0], 0.789, 5e-4);
  EXPECT_NEAR(ratios.at(0.8)[1], 1.105, 5e-4);
}

// The recursion time is given in us in the table's heading and in the line above it
TEST(ReferenceReport, FrequencyTableByHand) {
  auto settings = studies::parse_settings(settings_head + R"toml(
[[figure]]
name = "Fig. 7"
section = "IV-B"
kind = "frequency"
rows = [{ gate = "NAND" }]
)toml",
                                          "hand");
  studies::Reference reference;
  reference.first_line = "hand";
  reference.settings = settings;
  reference.frequencies = {{100e6, 100, 2.5e-3}, {200e6, 200, 1e-3}};
  auto text = studies::reference_markdown(reference);
  auto has = [&](const std::string& part) { return text.find(part) != std::string::npos; };
  EXPECT_TRUE(has("After 1 us at the study's duty:\n\n"
                  "| frequency | cycles N in 1 us | shortfall from the limit | N times the shortfall |\n"
                  "|--:|--:|--:|--:|\n"
                  "| 100 MHz | 100 | 2.500e-03 | 0.250 |\n"
                  "| 200 MHz | 200 | 1.000e-03 | 0.200 |\n"))
      << text;

  reference.settings.recursion_seconds = 2.5e-6;
  text = studies::reference_markdown(reference);
  EXPECT_TRUE(has("After 2.5 us at the study's duty:\n\n| frequency | cycles N in 2.5 us |")) << text;
}
