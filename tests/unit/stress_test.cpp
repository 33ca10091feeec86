#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "bti/model.h"
#include "bti/profile.h"
#include "bti/stress.h"
#include "characterise/cells.h"
#include "netlist/netlist.h"
#include "spice/pool.h"
#include "spice/vectors.h"
#include "error_text.h"
#include "scratch.h"
#include "text.h"

namespace fs = std::filesystem;
using snaq::bti::Channel;
using snaq::bti::Profile;
using snaq::bti::Reading;
using snaq::characterise::Cell;
using snaq::characterise::Function;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;

Cell a22oi() { return {"sg13g2_a22oi_1", {"A1", "A2", "B1", "B2"}, "Y", Function::parse("!(A1&A2|B1&B2)")}; }
Cell mux2() { return {"sg13g2_mux2_1", {"A0", "A1", "S"}, "X", Function::parse("(A0&!S)|(A1&S)")}; }

// Devices as the kit netlist has them, read off by hand
struct Device {
  std::string name;
  Channel channel;
  std::string gate;
};

const std::vector<Device> a22oi_devices = {
    {"XN1", Channel::nmos, "B1"}, {"XN0", Channel::nmos, "B2"}, {"XN3", Channel::nmos, "A2"},
    {"XN2", Channel::nmos, "A1"}, {"XP1", Channel::pmos, "B1"}, {"XP3", Channel::pmos, "B2"},
    {"XP2", Channel::pmos, "A2"}, {"XP0", Channel::pmos, "A1"},
};

const std::vector<Device> mux2_devices = {
    {"XP1", Channel::pmos, "S"},    {"XP5", Channel::pmos, "net6"}, {"XP4", Channel::pmos, "A1"},
    {"XP0", Channel::pmos, "S"},    {"XP3", Channel::pmos, "Sb"},   {"XP2", Channel::pmos, "A0"},
    {"XN4", Channel::nmos, "S"},    {"XN2", Channel::nmos, "Sb"},   {"XN5", Channel::nmos, "net6"},
    {"XN0", Channel::nmos, "S"},    {"XN3", Channel::nmos, "A1"},   {"XN1", Channel::nmos, "A0"},
};

// Probability that each mux2 gate net is high. Sb = !S, and net6 = !X with
// X = S ? A1 : A0, so net6 is high while X is low.
std::map<std::string, double> mux2_nets(double a0, double a1, double s) {
  return {{"A0", a0}, {"A1", a1}, {"S", s}, {"Sb", 1 - s}, {"net6", 1 - (s * a1 + (1 - s) * a0)}};
}

// Ten years at 125 C from the calibration point (PMOS, gamma 0.5, 53.16 mV)
double shift_by_hand(Channel channel, double gamma, Reading reading) {
  if (gamma == 0) return 0;
  double relaxation = 1 + std::sqrt(0.5 * (1 - gamma));
  double stress = reading == Reading::single_pair ? std::pow(gamma / 0.5, 1.0 / 6) * 1.5 / relaxation
                                                  : std::pow((gamma / relaxation) / (0.5 / 1.5), 1.0 / 6);
  double device = channel == Channel::pmos ? 1.0 : 0.5 * 2.2404 / 1.9704;
  return 53.16e-3 * device * stress;
}

struct Aged {
  snaq::spice::Outcome outcome;
  std::string text;
};

// Same steps as snaq age: fresh netlists, stress in the pool, shift, aged netlist
std::vector<Aged> age(const std::vector<Cell>& cells, const Profile& profile) {
  auto corners = snaq::characterise::read_corners(source_root / "cells/corners.toml");
  auto& corner = snaq::characterise::find_corner(corners, "slow");
  Scratch scratch("snaq_stress");

  std::vector<std::string> jobs;
  for (auto& cell : cells) {
    jobs.push_back(cell.name);
    auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell.name);
    snaq::write_file_atomic(scratch.path() / "fresh" / (cell.name + ".sp"), snaq::netlist::write_fresh(subckt));
  }

  auto outcomes = snaq::spice::run_pool(jobs, 2, scratch.path() / "runs", [&](size_t job, snaq::spice::Session& session) {
    auto& cell = cells[job];
    auto fresh = scratch.path() / "fresh" / (cell.name + ".sp");
    auto subckt = snaq::netlist::read_subckt(fresh, cell.name);
    std::vector<snaq::bti::VectorLevels> levels;
    for (auto& point : snaq::spice::run_vectors(session, cell, corner, subckt, fresh, source_root / "decks"))
      levels.push_back(snaq::bti::vector_levels(point.inputs, point.nets, profile));

    snaq::bti::Model model(snaq::bti::kit_oxide(), profile.reading);
    std::map<std::string, double> shifts;
    for (auto& stress : snaq::bti::stress_fractions(subckt, levels, corner.vdd))
      shifts[stress.name] = model.shift(stress.channel, stress.gamma, snaq::bti::seconds_from_years(profile.years),
                                        profile.temperature);
    snaq::write_file_atomic(scratch.path() / "aged" / (cell.name + ".sp"),
                            snaq::netlist::write_aged(subckt, shifts, profile.name));
  });

  std::vector<Aged> aged;
  for (size_t job = 0; job < cells.size(); ++job) {
    aged.push_back({outcomes[job], ""});
    if (outcomes[job].ok) aged.back().text = snaq::read_file(scratch.path() / "aged" / (cells[job].name + ".sp"));
  }
  return aged;
}

void check_aged(const Aged& aged, const Cell& cell, const std::vector<Device>& devices,
                const std::map<std::string, double>& high, Reading reading) {
  SCOPED_TRACE(cell.name);
  ASSERT_TRUE(aged.outcome.ok) << aged.outcome.message;
  auto subckt = snaq::netlist::parse_subckt(aged.text, cell.name, "aged netlist");

  ASSERT_EQ(subckt.transistors.size(), devices.size());
  std::set<std::string> expected_sources;
  for (auto& device : devices) {
    SCOPED_TRACE(device.name);
    double gamma = device.channel == Channel::nmos ? high.at(device.gate) : 1 - high.at(device.gate);
    auto& transistor = subckt.transistor(device.name);
    EXPECT_EQ(transistor.channel, device.channel);

    const snaq::netlist::Source* source = nullptr;
    for (auto& candidate : subckt.sources)
      if (candidate.name == "VBTI_" + device.name) source = &candidate;

    if (gamma == 0) {
      EXPECT_EQ(source, nullptr) << "unstressed device has a source";
      EXPECT_EQ(transistor.gate, device.gate);
      continue;
    }
    expected_sources.insert("VBTI_" + device.name);
    ASSERT_NE(source, nullptr) << "no source at gamma " << gamma;

    auto aged_gate = device.gate + "_bti_" + device.name;
    EXPECT_EQ(transistor.gate, aged_gate);
    if (device.channel == Channel::nmos) {
      EXPECT_EQ(source->positive, device.gate);
      EXPECT_EQ(source->negative, aged_gate);
    } else {
      EXPECT_EQ(source->positive, aged_gate);
      EXPECT_EQ(source->negative, device.gate);
    }

    double expected = shift_by_hand(device.channel, gamma, reading);
    EXPECT_NEAR(source->volts, expected, 0.005 * expected) << "shift at gamma " << gamma;
  }

  for (auto& source : subckt.sources)
    EXPECT_TRUE(expected_sources.count(source.name)) << "unexpected source " << source.name;
}

std::map<std::string, int> kit_positions(const std::string& cell) {
  return snaq::bti::stack_positions(snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell));
}

}  // namespace

TEST(PinStress, VectorProbabilityIsTheProductOfDuties) {
  auto profile = snaq::bti::read_profile(source_root / "tests/cases/unequal_duty.toml");
  EXPECT_NEAR(snaq::bti::vector_probability({{"A1", true}, {"A2", false}}, profile), 0.1 * 0.1, 1e-12);
  EXPECT_NEAR(snaq::bti::vector_probability({{"A1", false}, {"A2", true}}, profile), 0.9 * 0.9, 1e-12);
  EXPECT_NEAR(snaq::bti::vector_probability({{"A1", true}, {"A2", true}, {"S", false}}, profile), 0.1 * 0.9 * 0.1,
              1e-12);
}

// A1 differs from every other pin, so the first pin's duty everywhere or a swap with A1 shows
TEST(PinStress, A22oiAndMux2UnderUnequalDuty) {
  auto profile = snaq::bti::read_profile(source_root / "tests/cases/unequal_duty.toml");
  ASSERT_EQ(profile.years, 10);
  ASSERT_EQ(profile.temperature, 125);
  ASSERT_EQ(profile.reading, Reading::single_pair);

  std::vector<Cell> cells = {a22oi(), mux2()};
  auto aged = age(cells, profile);
  check_aged(aged[0], cells[0], a22oi_devices, {{"A1", 0.1}, {"A2", 0.9}, {"B1", 0.9}, {"B2", 0.9}},
             Reading::single_pair);

  // net6 is high with probability 1 - (0.9*0.1 + 0.1*0.9) = 0.82
  auto nets = mux2_nets(0.9, 0.1, 0.9);
  EXPECT_NEAR(nets.at("net6"), 0.82, 1e-12);
  check_aged(aged[1], cells[1], mux2_devices, nets, Reading::single_pair);
}

// Every pin has its own duty, so a swap of any two pins shows. B2 held high leaves XP3 unstressed.
TEST(PinStress, A22oiAndMux2WithEveryPinDistinct) {
  auto profile = snaq::bti::parse_profile(
      "years = 10\n"
      "temperature = 125\n"
      "frequency_mhz = 166.66\n"
      "margin_pct = 10\n"
      "relaxation = \"per_cycle\"\n"
      "duty = { A1 = 0.15, A2 = 0.4, B1 = 0.65, B2 = 1, A0 = 0.3, S = 0.75 }\n",
      "distinct_duty");

  std::vector<Cell> cells = {a22oi(), mux2()};
  auto aged = age(cells, profile);
  check_aged(aged[0], cells[0], a22oi_devices, {{"A1", 0.15}, {"A2", 0.4}, {"B1", 0.65}, {"B2", 1.0}},
             Reading::per_cycle);

  // net6 is high with probability 1 - (0.75*0.15 + 0.25*0.3) = 0.8125
  auto nets = mux2_nets(0.3, 0.15, 0.75);
  EXPECT_NEAR(nets.at("net6"), 0.8125, 1e-12);
  check_aged(aged[1], cells[1], mux2_devices, nets, Reading::per_cycle);
}

TEST(StackPositions, Nor3SeriesPullUp) {
  std::map<std::string, int> expected = {{"XP0", 1}, {"XP1", 2}, {"XP2", 3}, {"XN0", 1}, {"XN1", 1}, {"XN2", 1}};
  EXPECT_EQ(kit_positions("sg13g2_nor3_2"), expected);
}

TEST(StackPositions, Mux2StopsAtStageOutputs) {
  std::map<std::string, int> expected = {{"XP0", 1}, {"XP1", 1}, {"XP3", 1}, {"XP5", 1}, {"XP2", 2}, {"XP4", 2},
                                         {"XN0", 1}, {"XN2", 1}, {"XN4", 1}, {"XN5", 1}, {"XN1", 2}, {"XN3", 2}};
  EXPECT_EQ(kit_positions("sg13g2_mux2_1"), expected);
}

TEST(StackPositions, A22oiStacksOfTwo) {
  std::map<std::string, int> expected = {{"XP0", 1}, {"XP2", 1}, {"XP1", 2}, {"XP3", 2},
                                         {"XN1", 1}, {"XN3", 1}, {"XN0", 2}, {"XN2", 2}};
  EXPECT_EQ(kit_positions("sg13g2_a22oi_1"), expected);
}

// Stack-aware stress

namespace {

using snaq::bti::StressRule;
using snaq::netlist::Transistor;

// The kit's NOR2 pull-up written out by hand, XP0 at the rail with gate A and XP1
// from net1 to the output with gate B
snaq::netlist::Subckt nor2_stack() {
  snaq::netlist::Subckt subckt;
  subckt.name = "nor2_stack";
  subckt.ports = {"Y", "A", "B", "VDD", "VSS"};
  subckt.transistors = {
      Transistor{"XN0", Channel::nmos, "Y", "A", "VSS", "VSS", "sg13_lv_nmos"},
      Transistor{"XN1", Channel::nmos, "Y", "B", "VSS", "VSS", "sg13_lv_nmos"},
      Transistor{"XP0", Channel::pmos, "net1", "A", "VDD", "VDD", "sg13_lv_pmos"},
      Transistor{"XP1", Channel::pmos, "Y", "B", "net1", "VDD", "sg13_lv_pmos"},
  };
  return subckt;
}

// Levels of sg13g2_nor2_1 at typ, 1.20 V, as its own operating points give them.
// With A high and B low net1 only falls to about 0.19 V through XP1, and with both
// high it floats up to 1.157 V.
std::vector<snaq::bti::VectorLevels> nor2_levels(double a_duty, double b_duty) {
  auto vector = [&](bool a, bool b, double y, double net1) {
    double probability = (a ? a_duty : 1 - a_duty) * (b ? b_duty : 1 - b_duty);
    return snaq::bti::VectorLevels{{{"A", a}, {"B", b}},
                                   probability,
                                   {{"A", a ? 1.2 : 0.0}, {"B", b ? 1.2 : 0.0}, {"VDD", 1.2}, {"VSS", 0.0},
                                    {"Y", y}, {"net1", net1}}};
  };
  return {vector(false, false, 1.2, 1.2), vector(false, true, 5.4e-8, 1.2), vector(true, false, 4.7e-8, 0.189),
          vector(true, true, 1.6e-8, 1.157)};
}

std::map<std::string, double> fractions(const snaq::netlist::Subckt& subckt,
                                        const std::vector<snaq::bti::VectorLevels>& levels, StressRule rule,
                                        double vdd = 1.2) {
  std::map<std::string, double> found;
  for (auto& stress : snaq::bti::stress_fractions(subckt, levels, vdd, rule)) found[stress.name] = stress.gamma;
  return found;
}

void expect_fractions(const std::map<std::string, double>& found, const std::map<std::string, double>& expected) {
  ASSERT_EQ(found.size(), expected.size());
  for (auto& [device, gamma] : expected) {
    ASSERT_TRUE(found.count(device)) << device;
    EXPECT_NEAR(found.at(device), gamma, 1e-12) << device;
  }
}

// XP1 is stressed only while B is low and A holds net1 at VDD
void check_nor2(double a_duty, double b_duty) {
  SCOPED_TRACE(fmt::format("A {} B {}", a_duty, b_duty));
  auto subckt = nor2_stack();
  auto levels = nor2_levels(a_duty, b_duty);
  double both_low = (1 - a_duty) * (1 - b_duty);

  expect_fractions(fractions(subckt, levels, StressRule::stack_aware),
                   {{"XP0", 1 - a_duty}, {"XP1", both_low}, {"XN0", a_duty}, {"XN1", b_duty}});
  expect_fractions(fractions(subckt, levels, StressRule::gate_only),
                   {{"XP0", 1 - a_duty}, {"XP1", 1 - b_duty}, {"XN0", a_duty}, {"XN1", b_duty}});
}

// Two stacks of two with the labels of the upper devices turned round, so that the
// rule has to find the source by level. XP1's source is net1 and XN1's is low.
snaq::netlist::Subckt turned_stack() {
  snaq::netlist::Subckt subckt;
  subckt.name = "turned_stack";
  subckt.ports = {"Y", "A", "B", "VDD", "VSS"};
  subckt.transistors = {
      Transistor{"XP0", Channel::pmos, "net1", "A", "VDD", "VDD", "sg13_lv_pmos"},
      Transistor{"XP1", Channel::pmos, "net1", "B", "Y", "VDD", "sg13_lv_pmos"},
      Transistor{"XN1", Channel::nmos, "low", "A", "Y", "VSS", "sg13_lv_nmos"},
      Transistor{"XN0", Channel::nmos, "low", "B", "VSS", "VSS", "sg13_lv_nmos"},
  };
  return subckt;
}

// One vector with both PMOS gates low and net1 at the given level
std::map<std::string, double> pmos_at(double net1) {
  snaq::bti::VectorLevels vector{
      {{"A", false}, {"B", false}},
      1.0,
      {{"A", 0.0}, {"B", 0.0}, {"VDD", 1.2}, {"VSS", 0.0}, {"net1", net1}, {"Y", 0.3}, {"low", 0.0}}};
  return fractions(turned_stack(), {vector}, StressRule::stack_aware);
}

// One vector with both NMOS gates high and the node low at the given level
std::map<std::string, double> nmos_at(double low) {
  snaq::bti::VectorLevels vector{
      {{"A", true}, {"B", true}},
      1.0,
      {{"A", 1.2}, {"B", 1.2}, {"VDD", 1.2}, {"VSS", 0.0}, {"net1", 1.2}, {"Y", 0.9}, {"low", low}}};
  return fractions(turned_stack(), {vector}, StressRule::stack_aware);
}

// Stress of nor2_stack in one vector with A at `share` of VDD and B low, by device
std::map<std::string, double> with_a_at(double share) {
  double vdd = 1.2;
  snaq::bti::VectorLevels vector{
      {{"A", true}, {"B", false}},
      1.0,
      {{"A", share * vdd}, {"B", 0.0}, {"VDD", vdd}, {"VSS", 0.0}, {"Y", 0.0}, {"net1", 0.0}}};
  return fractions(nor2_stack(), {vector}, StressRule::gate_only, vdd);
}

}  // namespace

// A gate within 10 % of VDD of VDD/2 fails naming the cell, vector, device and level
TEST(MidRailGate, HalfAndTenPercentEitherSideFail) {
  for (double share : {0.5, 0.45, 0.55, 0.401, 0.599}) {
    SCOPED_TRACE(share);
    try {
      with_a_at(share);
      ADD_FAILURE() << "no failure";
    } catch (const snaq::Error& error) {
      std::string message = error.what();
      EXPECT_NE(message.find("nor2_stack vector A&!B:"), std::string::npos) << message;
      EXPECT_NE(message.find("XN0"), std::string::npos) << message;
      EXPECT_NE(message.find(fmt::format("{:.4f} V", share * 1.2)), std::string::npos) << message;
    }
  }
}

// Outside the band the PMOS is stressed below it and the NMOS above it
TEST(MidRailGate, RailSideLevelsStressOneDevice) {
  for (double share : {0.35, 0.399}) {
    auto found = with_a_at(share);
    EXPECT_EQ(found.at("XP0"), 1.0) << share;
    EXPECT_EQ(found.at("XN0"), 0.0) << share;
  }
  for (double share : {0.65, 0.601}) {
    auto found = with_a_at(share);
    EXPECT_EQ(found.at("XP0"), 0.0) << share;
    EXPECT_EQ(found.at("XN0"), 1.0) << share;
  }
}

TEST(StackAware, Nor2PullUpAtEqualDuty) { check_nor2(0.5, 0.5); }

TEST(StackAware, Nor2PullUpAtUnequalDutyBothWays) {
  check_nor2(0.2, 0.7);
  check_nor2(0.7, 0.2);
}

// A source exactly 10 % of the supply off its rail still counts as at the rail
TEST(StackAware, PmosSourceAtTheTenPercentBoundary) {
  double vdd = 1.2;
  EXPECT_EQ(pmos_at(0.9 * vdd + 1e-6).at("XP1"), 1.0);
  EXPECT_EQ(pmos_at(vdd - 0.1 * vdd).at("XP1"), 1.0);
  EXPECT_EQ(pmos_at(0.9 * vdd - 1e-6).at("XP1"), 0.0);
  EXPECT_EQ(pmos_at(0.9 * vdd - 1e-6).at("XP0"), 1.0);
}

TEST(StackAware, NmosSourceAtTheTenPercentBoundary) {
  double vdd = 1.2;
  EXPECT_EQ(nmos_at(0.1 * vdd - 1e-6).at("XN1"), 1.0);
  EXPECT_EQ(nmos_at(0.1 * vdd).at("XN1"), 1.0);
  EXPECT_EQ(nmos_at(0.1 * vdd + 1e-6).at("XN1"), 0.0);
  EXPECT_EQ(nmos_at(0.1 * vdd + 1e-6).at("XN0"), 1.0);
}

TEST(StackAware, MissingNetLevelIsNamed) {
  auto subckt = nor2_stack();
  for (std::string net : {"net1", "Y", "VDD", "VSS", "B"}) {
    SCOPED_TRACE(net);
    auto levels = nor2_levels(0.5, 0.5);
    for (auto& vector : levels) vector.nets.erase(net);
    auto message = error_of([&] { fractions(subckt, levels, StressRule::stack_aware); });
    EXPECT_NE(message.find("nor2_stack X"), std::string::npos) << message;
    EXPECT_NE(message.find("net " + net), std::string::npos) << message;
  }

  // Channel levels are read in every vector, also one with both PMOS gates high
  auto levels = nor2_levels(0.5, 1.0);
  levels.back().nets.erase("net1");
  auto message = error_of([&] { fractions(subckt, levels, StressRule::stack_aware); });
  EXPECT_NE(message.find("nor2_stack XP0: no level for drain net net1"), std::string::npos) << message;
}

// gate_only reads only the gates, as before
TEST(StackAware, GateOnlyNeedsNoChannelLevels) {
  auto levels = nor2_levels(0.2, 0.7);
  for (auto& vector : levels)
    for (std::string net : {"net1", "Y", "VDD", "VSS"}) vector.nets.erase(net);
  expect_fractions(fractions(nor2_stack(), levels, StressRule::gate_only),
                   {{"XP0", 0.8}, {"XP1", 0.3}, {"XN0", 0.2}, {"XN1", 0.7}});
}

TEST(StressRuleName, EachRuleByItsOwnName) {
  EXPECT_EQ(snaq::bti::rule_from_name("gate_only"), StressRule::gate_only);
  EXPECT_EQ(snaq::bti::rule_from_name("stack_aware"), StressRule::stack_aware);
  EXPECT_EQ(snaq::bti::rule_name(StressRule::gate_only), "gate_only");
  EXPECT_EQ(snaq::bti::rule_name(StressRule::stack_aware), "stack_aware");
  for (std::string name : {"stack", "Stack_aware", "gate-only", ""}) {
    auto message = error_of([&] { snaq::bti::rule_from_name(name); });
    EXPECT_NE(message.find("'" + name + "'"), std::string::npos) << "refused without naming " << name << ": " << message;
  }
}

// The kit's own nor2_1 through ngspice: every channel net and both rails are recorded,
// and the stack-aware fractions follow from the duties as on the hand-made stack
TEST(StackAware, Nor2OperatingPointsFromTheKit) {
  auto corners = snaq::characterise::read_corners(source_root / "cells/corners.toml");
  auto& corner = snaq::characterise::find_corner(corners, "typ");
  Cell cell{"sg13g2_nor2_1", {"A", "B"}, "Y", Function::parse("!(A|B)")};
  auto profile = snaq::bti::parse_profile(
      "years = 10\n"
      "temperature = 125\n"
      "margin_pct = 10\n"
      "duty = { A = 0.2, B = 0.7 }\n",
      "nor2_duty");
  Scratch scratch("snaq_stack_aware");
  auto fresh = scratch.path() / (cell.name + ".sp");
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell.name);
  snaq::write_file_atomic(fresh, snaq::netlist::write_fresh(subckt));

  // The pool runs the job in a forked worker, so the levels come back through a file
  auto points = scratch.path() / "points.json";
  auto outcomes = snaq::spice::run_pool({cell.name}, 1, scratch.path() / "runs", [&](size_t, snaq::spice::Session& session) {
    nlohmann::json json = nlohmann::json::array();
    for (auto& point : snaq::spice::run_vectors(session, cell, corner, subckt, fresh, source_root / "decks"))
      json.push_back({{"inputs", point.inputs}, {"nets", point.nets}});
    snaq::write_file_atomic(points, json.dump());
  });
  ASSERT_TRUE(outcomes[0].ok) << outcomes[0].message;

  std::vector<snaq::bti::VectorLevels> levels;
  for (auto& point : nlohmann::json::parse(snaq::read_file(points)))
    levels.push_back(snaq::bti::vector_levels(point.at("inputs").get<std::map<std::string, bool>>(),
                                              point.at("nets").get<std::map<std::string, double>>(), profile));

  ASSERT_EQ(levels.size(), 4u);
  for (auto& vector : levels) {
    std::set<std::string> nets;
    for (auto& [net, level] : vector.nets) nets.insert(net);
    EXPECT_EQ(nets, (std::set<std::string>{"A", "B", "Y", "VDD", "VSS", "net1"}));
    EXPECT_NEAR(vector.nets.at("VDD"), corner.vdd, 1e-9);
    EXPECT_NEAR(vector.nets.at("VSS"), 0, 1e-9);
  }

  expect_fractions(fractions(subckt, levels, StressRule::stack_aware, corner.vdd),
                   {{"XP0", 0.8}, {"XP1", 0.8 * 0.3}, {"XN0", 0.2}, {"XN1", 0.7}});
  expect_fractions(fractions(subckt, levels, StressRule::gate_only, corner.vdd),
                   {{"XP0", 0.8}, {"XP1", 0.3}, {"XN0", 0.2}, {"XN1", 0.7}});
}
