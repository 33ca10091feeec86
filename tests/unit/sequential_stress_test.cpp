#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "bti/profile.h"
#include "bti/stress.h"
#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "characterise/deck.h"
#include "netlist/netlist.h"
#include "spice/pool.h"
#include "spice/vectors.h"
#include "error_text.h"
#include "scratch.h"
#include "text.h"

namespace fs = std::filesystem;
using snaq::bti::Channel;
using snaq::bti::Profile;
using snaq::characterise::Cell;
using snaq::characterise::Function;
using snaq::spice::OperatingPoint;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;

const Cell& flop() {
  static auto cells = snaq::characterise::read_cells(source_root / "cells/cells.toml");
  return snaq::characterise::find_cell(cells, "sg13g2_dfrbp_1");
}

const snaq::characterise::Corner& slow() {
  static auto corners = snaq::characterise::read_corners(source_root / "cells/corners.toml");
  return snaq::characterise::find_corner(corners, "slow");
}

Profile duty_profile(const std::string& duty) {
  return snaq::bti::parse_profile(
      "years = 10\ntemperature = 125\nmargin_pct = 10\nduty = " + duty + "\n", "flop_duty");
}

Profile hot10y() { return snaq::bti::read_profile(source_root / "profiles/hot10y.toml"); }

// The deck that a test runs for one bit, given the product's deck for any bit
using DeckChoice = std::function<std::string(bool bit, const snaq::spice::VectorDeck& product)>;

struct Run {
  snaq::spice::Outcome outcome;
  std::vector<OperatingPoint> points;
};

// run_vectors on the kit's dfrbp_1 at slow in a worker of its own, the points passed
// back through a file
Run run_flop(const DeckChoice& choice) {
  auto& cell = flop();
  auto& corner = slow();
  Scratch scratch("snaq_flop");
  auto netlist = scratch.path() / "fresh" / (cell.name + ".sp");
  auto result = scratch.path() / "points.json";
  snaq::write_file_atomic(netlist,
                          snaq::netlist::write_fresh(snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), cell.name)));

  auto outcomes =
      snaq::spice::run_pool({cell.name}, 1, scratch.path() / "runs", [&](size_t, snaq::spice::Session& session) {
        auto subckt = snaq::netlist::read_subckt(netlist, cell.name);
        snaq::spice::VectorDeck product = [&](bool bit) {
          return snaq::characterise::cell_deck(source_root / "decks/vectors.sp", cell, corner, subckt, netlist, {}, {},
                                               bit);
        };
        auto points = snaq::spice::run_vectors(session, cell, corner, subckt,
                                               [&](bool bit) { return choice(bit, product); });
        nlohmann::json json = nlohmann::json::array();
        for (auto& point : points)
          json.push_back({{"inputs", point.inputs}, {"nets", point.nets}, {"bit", point.bit.value()},
                          {"leakage", point.leakage}});
        snaq::write_file_atomic(result, json.dump());
      });

  Run run{outcomes.at(0), {}};
  if (!run.outcome.ok) return run;
  for (auto& entry : nlohmann::json::parse(snaq::read_file(result))) {
    OperatingPoint point;
    point.inputs = entry.at("inputs").get<std::map<std::string, bool>>();
    point.nets = entry.at("nets").get<std::map<std::string, double>>();
    point.bit = entry.at("bit").get<bool>();
    point.leakage = entry.at("leakage").get<double>();
    run.points.push_back(point);
  }
  return run;
}

// The product's decks, run once for every test that needs them
const Run& steered() {
  static Run run = run_flop([](bool bit, const snaq::spice::VectorDeck& product) { return product(bit); });
  return run;
}

std::string without_nodeset(const std::string& deck) {
  std::string text;
  for (auto& line : snaq::split(deck, '\n'))
    if (line.rfind(".nodeset", 0) != 0) text += line + "\n";
  return text;
}

const OperatingPoint& point_at(const std::vector<OperatingPoint>& points, const std::map<std::string, bool>& inputs,
                               bool bit) {
  for (auto& point : points)
    if (point.inputs == inputs && point.bit == bit) return point;
  throw snaq::Error(fmt::format("no point {} with bit {}", snaq::characterise::condition(inputs, flop().inputs), bit));
}

// Devices of dfrbp_1 as the kit netlist has them, read off by hand
struct Device {
  std::string name;
  Channel channel;
  std::string gate;
};

const std::vector<Device> flop_devices = {
    {"XN0", Channel::nmos, "D"},        {"XN1", Channel::nmos, "RESET_B"},  {"XN2", Channel::nmos, "CLK"},
    {"XN3", Channel::nmos, "clkneg"},   {"XN4", Channel::nmos, "clkneg"},   {"XN5", Channel::nmos, "clkpos"},
    {"XN6", Channel::nmos, "net4"},     {"XN7", Channel::nmos, "RESET_B"},  {"XN8", Channel::nmos, "net6"},
    {"XN9", Channel::nmos, "clkpos"},   {"XN10", Channel::nmos, "clkneg"},  {"XN11", Channel::nmos, "net2"},
    {"XN12", Channel::nmos, "net5"},    {"XN13", Channel::nmos, "RESET_B"}, {"XN14", Channel::nmos, "net5"},
    {"XN15", Channel::nmos, "net5"},    {"XN16", Channel::nmos, "net1"},    {"XP0", Channel::pmos, "RESET_B"},
    {"XP1", Channel::pmos, "D"},        {"XP2", Channel::pmos, "CLK"},      {"XP3", Channel::pmos, "clkneg"},
    {"XP4", Channel::pmos, "clkpos"},   {"XP5", Channel::pmos, "net4"},     {"XP6", Channel::pmos, "clkneg"},
    {"XP7", Channel::pmos, "RESET_B"},  {"XP8", Channel::pmos, "net6"},     {"XP9", Channel::pmos, "clkneg"},
    {"XP10", Channel::pmos, "net2"},    {"XP11", Channel::pmos, "clkpos"},  {"XP12", Channel::pmos, "net5"},
    {"XP13", Channel::pmos, "RESET_B"}, {"XP14", Channel::pmos, "net5"},    {"XP15", Channel::pmos, "net5"},
    {"XP16", Channel::pmos, "net1"},
};

// Probability that each gate net of dfrbp_1 is high, with the clock at c, D at d,
// RESET_B at r and the bit at b. Out of clear net5 holds the bit, and net4 follows D
// through the master while CLK is low and holds the bit while it is high. The clear
// takes net5 and net4 low.
std::map<std::string, double> flop_nets(double c, double d, double r, double b) {
  double net5 = r * b;
  double net4 = r * ((1 - c) * d + c * b);
  return {{"CLK", c},         {"clkneg", 1 - c},   {"clkpos", c},       {"D", d},
          {"RESET_B", r},     {"net5", net5},      {"net2", 1 - net5},  {"net1", 1 - net5},
          {"net4", net4},     {"net6", 1 - net4}};
}

void check_flop_stress(const Profile& profile, const std::map<std::string, double>& high) {
  ASSERT_TRUE(steered().outcome.ok) << steered().outcome.message;
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), flop().name);
  auto levels = snaq::spice::levels_under(steered().points, flop(), profile);
  std::map<std::string, double> found;
  for (auto& stress : snaq::bti::stress_fractions(subckt, levels, slow().vdd)) found[stress.name] = stress.gamma;

  ASSERT_EQ(found.size(), flop_devices.size());
  for (auto& device : flop_devices) {
    SCOPED_TRACE(device.name);
    auto& transistor = subckt.transistor(device.name);
    EXPECT_EQ(transistor.channel, device.channel);
    EXPECT_EQ(transistor.gate, device.gate);
    double gamma = device.channel == Channel::nmos ? high.at(device.gate) : 1 - high.at(device.gate);
    ASSERT_TRUE(found.count(device.name));
    EXPECT_NEAR(found.at(device.name), gamma, 1e-12);
  }
}

// A flip-flop that is in no kit, with a clear of two pins
Cell made_up_flop(const std::string& clear) {
  Cell cell;
  cell.name = "made_up_flop";
  cell.inputs = {"CLK", "D", "A", "B"};
  cell.ff = snaq::characterise::FlipFlop{"CLK", Function::parse("D"), Function::parse(clear)};
  cell.state_outputs = {{"Q", false}, {"Q_N", true}};
  return cell;
}

double total_probability(const Cell& cell, const Profile& profile) {
  double total = 0;
  for (auto& vector : snaq::characterise::stored_vectors(cell))
    total += snaq::bti::stored_vector_probability(cell, vector.inputs, vector.bit, profile);
  return total;
}

}  // namespace

// Pin and bit shares

TEST(SequentialDuty, Hot10yByPin) {
  auto profile = hot10y();
  auto& cell = flop();
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "CLK", profile), 0.5);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "RESET_B", profile), 1.0);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "D", profile), 0.2);
  EXPECT_EQ(snaq::bti::stored_bit_duty(cell, profile), 0.2);
}

TEST(SequentialDuty, ClockStaysAtHalfWhateverTheProfile) {
  for (auto duty : {"0.9", "0.1", "{ CLK = 0.9, default = 0.3 }", "{ CLK = 0.1, default = 0.3 }"}) {
    SCOPED_TRACE(duty);
    EXPECT_EQ(snaq::bti::sequential_pin_duty(flop(), "CLK", duty_profile(duty)), 0.5);
  }
}

// The clear pin takes only a duty given to it by name, never the default
TEST(SequentialDuty, ClearPinTakesItsOwnDutyOnly) {
  auto& cell = flop();
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "RESET_B", duty_profile("0.2")), 1.0);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "RESET_B", duty_profile("{ default = 0.2 }")), 1.0);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "RESET_B", duty_profile("{ RESET_B = 0.9, default = 0.2 }")), 0.9);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "RESET_B", duty_profile("{ RESET_B = 0.0, default = 0.2 }")), 0.0);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(cell, "RESET_B", duty_profile("{ RESET_B = 0.999, D = 0.2 }")), 0.999);
}

TEST(SequentialDuty, BitFollowsDataEitherWay) {
  for (double d : {0.3, 0.7}) {
    auto profile = duty_profile(fmt::format("{{ D = {}, default = {} }}", d, 1 - d));
    EXPECT_EQ(snaq::bti::sequential_pin_duty(flop(), "D", profile), d);
    EXPECT_EQ(snaq::bti::stored_bit_duty(flop(), profile), d);
  }
}

// With RESET_B low half the share of bit 1 is not lost but lands on bit 0
TEST(SequentialDuty, ClearedVectorTakesBothBitsShares) {
  auto& cell = flop();
  auto profile = duty_profile("{ D = 0.3, RESET_B = 0.9, default = 0.6 }");
  std::map<std::string, bool> cleared = {{"CLK", false}, {"D", true}, {"RESET_B", false}};
  EXPECT_NEAR(snaq::bti::stored_vector_probability(cell, cleared, false, profile), 0.5 * 0.3 * 0.1, 1e-15);

  std::map<std::string, bool> running = {{"CLK", true}, {"D", false}, {"RESET_B", true}};
  EXPECT_NEAR(snaq::bti::stored_vector_probability(cell, running, true, profile), 0.5 * 0.7 * 0.9 * 0.3, 1e-15);
  EXPECT_NEAR(snaq::bti::stored_vector_probability(cell, running, false, profile), 0.5 * 0.7 * 0.9 * 0.7, 1e-15);

  auto message = error_of([&] { snaq::bti::stored_vector_probability(cell, cleared, true, profile); });
  EXPECT_NE(message.find("sg13g2_dfrbp_1 vector !CLK&D&!RESET_B"), std::string::npos) << message;
  EXPECT_NE(message.find("bit 1"), std::string::npos) << message;
}

TEST(SequentialDuty, SharesAddUpToOne) {
  for (auto duty : {"0.2", "0.7", "{ D = 0.3, RESET_B = 0.9, default = 0.6 }", "{ D = 1, RESET_B = 0 }"}) {
    SCOPED_TRACE(duty);
    EXPECT_NEAR(total_probability(flop(), duty_profile(duty)), 1, 1e-12);
  }
}

TEST(SequentialDuty, StoredVectorsWithTheClearOnHoldBitZeroOnly) {
  auto vectors = snaq::characterise::stored_vectors(flop());
  EXPECT_EQ(vectors.size(), 12u);
  int cleared = 0;
  for (auto& vector : vectors)
    if (!vector.inputs.at("RESET_B")) {
      ++cleared;
      EXPECT_FALSE(vector.bit) << snaq::characterise::stored_condition(flop(), vector);
    }
  EXPECT_EQ(cleared, 4);
}

TEST(SequentialDuty, MissingExtraOrUnknownPinFails) {
  auto& cell = flop();
  auto profile = hot10y();
  auto missing = error_of([&] {
    snaq::bti::stored_vector_probability(cell, {{"CLK", false}, {"RESET_B", true}}, false, profile);
  });
  EXPECT_NE(missing.find("no level for input D"), std::string::npos) << missing;

  auto extra = error_of([&] {
    snaq::bti::stored_vector_probability(cell, {{"CLK", false}, {"D", true}, {"RESET_B", true}, {"S", true}}, false,
                                         profile);
  });
  EXPECT_NE(extra.find("sg13g2_dfrbp_1"), std::string::npos) << extra;
  EXPECT_NE(extra.find("4 pins for 3 inputs"), std::string::npos) << extra;

  auto unknown = error_of([&] { snaq::bti::sequential_pin_duty(cell, "S", profile); });
  EXPECT_NE(unknown.find("S is not an input"), std::string::npos) << unknown;
}

TEST(SequentialDuty, DataPinWithNoDutyFails) {
  auto message = error_of([] { snaq::bti::stored_bit_duty(flop(), duty_profile("{ RESET_B = 0.9 }")); });
  EXPECT_NE(message.find("no duty for pin D"), std::string::npos) << message;
}

TEST(SequentialDuty, CombinationalCellFails) {
  Cell inverter;
  inverter.name = "sg13g2_inv_1";
  inverter.inputs = {"A"};
  inverter.output = "Y";
  inverter.function = Function::parse("!A");
  auto message = error_of([&] { snaq::bti::stored_vector_probability(inverter, {{"A", true}}, false, hot10y()); });
  EXPECT_NE(message.find("sg13g2_inv_1: not a sequential cell"), std::string::npos) << message;
}

// Either pin of !A&!B keeps the clear off alone when high; neither pin of A^B can
TEST(SequentialDuty, ClearPinsWithAndWithoutAnInactiveLevel) {
  auto both_low = made_up_flop("!A&!B");
  EXPECT_EQ(snaq::bti::sequential_pin_duty(both_low, "A", hot10y()), 1.0);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(both_low, "B", hot10y()), 1.0);
  EXPECT_NEAR(total_probability(both_low, hot10y()), 1, 1e-12);

  auto either = made_up_flop("A^B");
  for (std::string pin : {"A", "B"}) {
    auto message = error_of([&] { snaq::bti::sequential_pin_duty(either, pin, hot10y()); });
    EXPECT_NE(message.find("made_up_flop: no level of clear pin " + pin), std::string::npos) << message;
  }
  auto given = duty_profile("{ A = 0.1, B = 0.6, default = 0.2 }");
  EXPECT_EQ(snaq::bti::sequential_pin_duty(either, "A", given), 0.1);
  EXPECT_EQ(snaq::bti::sequential_pin_duty(either, "B", given), 0.6);
  EXPECT_NEAR(total_probability(either, given), 1, 1e-12);
}

// Weighing the points

TEST(SequentialLevels, BitNeedsTheCellAndTheCellNeedsTheBit) {
  OperatingPoint with_bit{{{"CLK", false}, {"D", false}, {"RESET_B", true}}, {}, true, 0};
  auto message = error_of([&] { snaq::spice::levels_under({with_bit}, hot10y()); });
  EXPECT_NE(message.find("stored bit"), std::string::npos) << message;

  OperatingPoint without_bit{{{"CLK", false}, {"D", false}, {"RESET_B", true}}, {}, std::nullopt, 0};
  message = error_of([&] { snaq::spice::levels_under({without_bit}, flop(), hot10y()); });
  EXPECT_NE(message.find("sg13g2_dfrbp_1 vector !CLK&!D&RESET_B: no stored bit"), std::string::npos) << message;

  auto levels = snaq::spice::levels_under({with_bit}, flop(), hot10y());
  ASSERT_EQ(levels.size(), 1u);
  ASSERT_TRUE(levels[0].bit.has_value());
  EXPECT_TRUE(*levels[0].bit);
  EXPECT_NEAR(levels[0].probability, 0.5 * 0.8 * 1 * 0.2, 1e-15);
}

// A mid-rail gate in a flip-flop's vector names the stored bit as well
TEST(SequentialMidRail, MessageNamesTheBit) {
  snaq::netlist::Subckt subckt;
  subckt.name = "made_up_flop";
  subckt.ports = {"Q", "A", "VDD", "VSS"};
  subckt.transistors = {
      snaq::netlist::Transistor{"XN0", Channel::nmos, "Q", "A", "VSS", "VSS", "sg13_lv_nmos"},
      snaq::netlist::Transistor{"XP0", Channel::pmos, "Q", "A", "VDD", "VDD", "sg13_lv_pmos"},
  };
  for (bool bit : {false, true}) {
    snaq::bti::VectorLevels vector{{{"A", true}}, 1.0, {{"A", 0.54}, {"Q", 0.5}, {"VDD", 1.08}, {"VSS", 0.0}}, bit};
    auto message = error_of([&] { snaq::bti::stress_fractions(subckt, {vector}, 1.08); });
    EXPECT_NE(message.find(fmt::format("made_up_flop vector A with bit {}: gate of XN0", bit ? 1 : 0)),
              std::string::npos)
        << message;
  }
  snaq::bti::VectorLevels vector{{{"A", true}}, 1.0, {{"A", 0.54}, {"Q", 0.5}, {"VDD", 1.08}, {"VSS", 0.0}}};
  auto message = error_of([&] { snaq::bti::stress_fractions(subckt, {vector}, 1.08); });
  EXPECT_NE(message.find("made_up_flop vector A: gate of XN0"), std::string::npos) << message;
}

// 0.2 + 0.4 + 0.3 + 0.1 adds up to 1 + 2.2e-16 in doubles
TEST(StressCap, RoundedSumPastOneIsCappedAtOne) {
  snaq::netlist::Subckt subckt;
  subckt.name = "made_up_flop";
  subckt.ports = {"Q", "A", "VDD", "VSS"};
  subckt.transistors = {
      snaq::netlist::Transistor{"XN0", Channel::nmos, "Q", "A", "VSS", "VSS", "sg13_lv_nmos"},
      snaq::netlist::Transistor{"XP0", Channel::pmos, "Q", "A", "VDD", "VDD", "sg13_lv_pmos"},
  };
  std::map<std::string, double> nets = {{"A", 1.08}, {"Q", 0.0}, {"VDD", 1.08}, {"VSS", 0.0}};
  double sum = 0;
  std::vector<snaq::bti::VectorLevels> vectors;
  for (double probability : {0.2, 0.4, 0.3, 0.1}) {
    vectors.push_back({{{"A", true}}, probability, nets});
    sum += probability;
  }
  ASSERT_GT(sum, 1.0);
  for (auto& stress : snaq::bti::stress_fractions(subckt, vectors, 1.08))
    EXPECT_EQ(stress.gamma, stress.name == "XN0" ? 1.0 : 0.0) << stress.name;

  vectors.back().probability += 2e-9;
  auto message = error_of([&] { snaq::bti::stress_fractions(subckt, vectors, 1.08); });
  EXPECT_NE(message.find("add up to"), std::string::npos) << message;
}

// Pass devices

TEST(PassDevicePositions, FlopTransmissionGates) {
  auto positions =
      snaq::bti::stack_positions(snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_dfrbp_1"));
  EXPECT_EQ(positions.size(), flop_devices.size());
  // Db is one from VDD and two from VSS, net6 one and three, net4 one and one
  EXPECT_EQ(positions.at("XP4"), 2);
  EXPECT_EQ(positions.at("XN4"), 3);
  EXPECT_EQ(positions.at("XP9"), 2);
  EXPECT_EQ(positions.at("XN9"), 2);
  EXPECT_EQ(positions.at("XN5"), 3);
  EXPECT_EQ(positions.at("XP14"), 1);
}

namespace {

// An inverter to X, a NAND2 to Y, and NMOS pass devices from X to Y and on from Y to Z,
// the first with its ends in the order given
snaq::netlist::Subckt pass_chain(bool x_first) {
  using snaq::netlist::Transistor;
  snaq::netlist::Subckt subckt;
  subckt.name = "pass_chain";
  subckt.ports = {"Z", "A", "B", "C", "VDD", "VSS"};
  subckt.transistors = {
      Transistor{"XP0", Channel::pmos, "X", "A", "VDD", "VDD", "sg13_lv_pmos"},
      Transistor{"XN0", Channel::nmos, "X", "A", "VSS", "VSS", "sg13_lv_nmos"},
      Transistor{"XP1", Channel::pmos, "Y", "B", "VDD", "VDD", "sg13_lv_pmos"},
      Transistor{"XP2", Channel::pmos, "Y", "C", "VDD", "VDD", "sg13_lv_pmos"},
      Transistor{"XN1", Channel::nmos, "Y", "B", "m", "VSS", "sg13_lv_nmos"},
      Transistor{"XN2", Channel::nmos, "m", "C", "VSS", "VSS", "sg13_lv_nmos"},
      Transistor{"XN3", Channel::nmos, x_first ? "X" : "Y", "A", x_first ? "Y" : "X", "VSS", "sg13_lv_nmos"},
      Transistor{"XN4", Channel::nmos, "Z", "B", "Y", "VSS", "sg13_lv_nmos"},
      Transistor{"XN5", Channel::nmos, "Z", "C", "W", "VSS", "sg13_lv_nmos"},
  };
  return subckt;
}

}  // namespace

// X is one from VSS and Y two, so XN3 is at 2 from X whichever end is named first
TEST(PassDevicePositions, NearerEndInEitherOrder) {
  for (bool x_first : {true, false}) {
    SCOPED_TRACE(x_first);
    auto positions = snaq::bti::stack_positions(pass_chain(x_first));
    EXPECT_EQ(positions.at("XN2"), 1);
    EXPECT_EQ(positions.at("XN1"), 2);
    EXPECT_EQ(positions.at("XN3"), 2);
    EXPECT_EQ(positions.at("XN4"), 3);
    EXPECT_EQ(positions.at("XN5"), 4);
  }
}

TEST(PassDevicePositions, DeviceBetweenUnreachedNetsFails) {
  auto subckt = pass_chain(true);
  subckt.transistors.push_back({"XN6", Channel::nmos, "u", "A", "v", "VSS", "sg13_lv_nmos"});
  auto message = error_of([&] { snaq::bti::stack_positions(subckt); });
  EXPECT_NE(message.find("pass_chain XN6: no channel path to its rail"), std::string::npos) << message;
}

// Operating points from the kit netlist at slow

TEST(SequentialVectors, EveryStoredVectorOnceInOrder) {
  auto& run = steered();
  ASSERT_TRUE(run.outcome.ok) << run.outcome.message;
  auto vectors = snaq::characterise::stored_vectors(flop());
  ASSERT_EQ(run.points.size(), vectors.size());
  for (size_t i = 0; i < vectors.size(); ++i) {
    EXPECT_EQ(run.points[i].inputs, vectors[i].inputs);
    EXPECT_EQ(run.points[i].bit, vectors[i].bit);
    if (!run.points[i].inputs.at("RESET_B")) {
      EXPECT_FALSE(*run.points[i].bit);
    }
  }
}

TEST(SequentialVectors, EveryPointAtTheRailsOfItsBit) {
  auto& run = steered();
  ASSERT_TRUE(run.outcome.ok) << run.outcome.message;
  double vdd = slow().vdd;
  for (auto& point : run.points) {
    SCOPED_TRACE(snaq::characterise::stored_condition(flop(), {point.inputs, *point.bit}));
    bool q = point.inputs.at("RESET_B") && *point.bit;
    EXPECT_NEAR(point.nets.at("Q"), q ? vdd : 0, 0.1 * vdd);
    EXPECT_NEAR(point.nets.at("Q_N"), q ? 0 : vdd, 0.1 * vdd);
    EXPECT_NEAR(point.nets.at("net5"), q ? vdd : 0, 0.1 * vdd);
  }
}

TEST(SequentialVectors, BitOneAndZeroUnderClockAndDataLow) {
  auto& run = steered();
  ASSERT_TRUE(run.outcome.ok) << run.outcome.message;
  double vdd = slow().vdd;
  std::map<std::string, bool> inputs = {{"CLK", false}, {"D", false}, {"RESET_B", true}};
  auto& one = point_at(run.points, inputs, true);
  auto& zero = point_at(run.points, inputs, false);

  EXPECT_NEAR(one.nets.at("Q"), vdd, 0.1 * vdd);
  EXPECT_NEAR(one.nets.at("Q_N"), 0, 0.1 * vdd);
  EXPECT_NEAR(zero.nets.at("Q"), 0, 0.1 * vdd);
  EXPECT_NEAR(zero.nets.at("Q_N"), vdd, 0.1 * vdd);

  EXPECT_GT(one.leakage, 0);
  EXPECT_GT(zero.leakage, 0);
  EXPECT_GT(std::abs(one.leakage - zero.leakage), 0.1 * std::max(one.leakage, zero.leakage));
  RecordProperty("leakage_bit_1_nW", fmt::format("{:.4f}", one.leakage * 1e9));
  RecordProperty("leakage_bit_0_nW", fmt::format("{:.4f}", zero.leakage * 1e9));
  std::cout << fmt::format("leakage at !CLK&!D&RESET_B: bit 1 {:.4f} nW, bit 0 {:.4f} nW\n", one.leakage * 1e9,
                           zero.leakage * 1e9);
}

// Without the .nodeset the op lands on Q = 0, so bit 1 is not held
TEST(SequentialVectors, PlainOpFailsBitOne) {
  auto run = run_flop(
      [](bool bit, const snaq::spice::VectorDeck& product) { return without_nodeset(product(bit)); });
  ASSERT_FALSE(run.outcome.ok);
  auto& message = run.outcome.message;
  EXPECT_NE(message.find("sg13g2_dfrbp_1 vector !CLK&!D&RESET_B with bit 1: the operating point does not hold the bit"),
            std::string::npos)
      << message;
  EXPECT_NE(message.find(" Q at "), std::string::npos) << message;
  EXPECT_NE(message.find("against 1.08 V"), std::string::npos) << message;
}

// The bit-0 vectors run first, so a deck steered to the other bit fails on bit 0
TEST(SequentialVectors, DeckSteeredToTheOtherBitFails) {
  auto run = run_flop([](bool bit, const snaq::spice::VectorDeck& product) { return product(!bit); });
  ASSERT_FALSE(run.outcome.ok);
  auto& message = run.outcome.message;
  EXPECT_NE(message.find("sg13g2_dfrbp_1 vector !CLK&!D&RESET_B with bit 0"), std::string::npos) << message;
}

TEST(SequentialVectors, DeckWithoutTheNetlistFails) {
  auto run = run_flop([](bool bit, const snaq::spice::VectorDeck& product) {
    std::string text;
    for (auto& line : snaq::split(product(bit), '\n'))
      if (line.rfind(".include", 0) != 0) text += line + "\n";
    return text;
  });
  EXPECT_FALSE(run.outcome.ok);
  EXPECT_NE(run.outcome.message.find("ngspice load"), std::string::npos) << run.outcome.message;
}

// Stress fractions against the nets' shares worked out by hand

TEST(SequentialStress, Hot10yByHand) {
  auto high = flop_nets(0.5, 0.2, 1, 0.2);
  EXPECT_NEAR(high.at("net5"), 0.2, 1e-15);
  check_flop_stress(hot10y(), high);
}

// The default of 0.6 would show on the clock, and the clear's own 0.9 on every net
// the clear reaches
TEST(SequentialStress, ClearAndDataDutiesByHand) {
  auto high = flop_nets(0.5, 0.3, 0.9, 0.3);
  EXPECT_NEAR(high.at("net4"), 0.27, 1e-15);
  check_flop_stress(duty_profile("{ D = 0.3, RESET_B = 0.9, default = 0.6 }"), high);
}
