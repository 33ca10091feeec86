#include <string>

#include <gtest/gtest.h>

#include "characterise/cells.h"
#include "liberty/kit.h"
#include "netlist/netlist.h"
#include "text.h"

using snaq::Error;
using snaq::netlist::parse_subckt;

namespace {

const char* inverter =
    "* two cells\n"
    ".subckt other Y A VDD VSS\n"
    "XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n"
    ".ends\n"
    ".subckt cell Y A VDD VSS\n"
    "XN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=130.00n\n"
    "XP0 Y A VDD VDD sg13_lv_pmos w=8.96u\n"
    "+ l=130.00n ng=8\n"
    ".ends\n";

}  // namespace

TEST(NetlistReader, FindsTheNamedSubcircuit) {
  auto subckt = parse_subckt(inverter, "cell", "inline");
  EXPECT_EQ(subckt.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
  ASSERT_EQ(subckt.transistors.size(), 2u);
  EXPECT_EQ(subckt.transistor("XP0").channel, snaq::bti::Channel::pmos);
  EXPECT_EQ(subckt.transistor("XN0").channel, snaq::bti::Channel::nmos);
  EXPECT_NE(snaq::netlist::write_fresh(subckt).find("XP0 Y A VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8"), std::string::npos);
}

TEST(NetlistReader, KitInverterAsItIs) {
  auto subckt = snaq::netlist::read_subckt(snaq::netlist::kit_netlist(), "sg13g2_inv_8");
  EXPECT_EQ(subckt.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
  EXPECT_EQ(subckt.transistor("XP0").gate, "A");
  EXPECT_EQ(subckt.transistor("XP0").model, "sg13_lv_pmos");
}

TEST(NetlistReader, GarbledNetlistsFail) {
  EXPECT_THROW(parse_subckt(inverter, "absent", "inline"), Error);
  EXPECT_THROW(parse_subckt(".subckt cell Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n", "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt(".subckt cell Y A VDD VSS\nXN0 Y A VSS VSS sg13_hv_nmos\n.ends\n", "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt(".subckt cell Y A VDD VSS\nXN0 Y A VSS\n.ends\n", "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt(".subckt cell Y A VDD VSS\nR1 Y A 1k\n.ends\n", "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt("+ l=130n\n", "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt(".subckt cell Y A VDD VSS\n.ends\n", "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt(".subckt cell Y A VDD VSS\nXN0 Y A_bti_XN0 VSS VSS sg13_lv_nmos\n"
                            "VBTI_XN0 A A_bti_XN0 DC 2x\n.ends\n",
                            "cell", "inline"),
               Error);
  EXPECT_THROW(snaq::netlist::read_subckt("/nonexistent/cells.spice", "cell"), Error);
}

TEST(NetlistReader, SourceLineOfTheWrongLengthFails) {
  auto with_source = [](const std::string& line) {
    return ".subckt cell Y A VDD VSS\nXN0 Y A_bti_XN0 VSS VSS sg13_lv_nmos\n" + line + "\n.ends\n";
  };
  EXPECT_NO_THROW(parse_subckt(with_source("VBTI_XN0 A A_bti_XN0 DC 0.02"), "cell", "inline"));
  EXPECT_THROW(parse_subckt(with_source("VBTI_XN0 A A_bti_XN0 DC 0.02 0.03"), "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt(with_source("VBTI_XN0 A A_bti_XN0 DC"), "cell", "inline"), Error);
  EXPECT_THROW(parse_subckt(with_source("VBTI_XN0 A A_bti_XN0 AC 0.02"), "cell", "inline"), Error);
}

TEST(AgedNetlist, SourcesAndGateNodes) {
  auto subckt = parse_subckt(inverter, "cell", "inline");
  auto aged = parse_subckt(snaq::netlist::write_aged(subckt, {{"XN0", 0.02}, {"XP0", 0.06}}, "test"), "cell", "aged");
  ASSERT_EQ(aged.sources.size(), 2u);
  for (auto& source : aged.sources) {
    if (source.name == "VBTI_XN0") {
      EXPECT_EQ(source.positive, "A");
      EXPECT_EQ(source.negative, "A_bti_XN0");
      EXPECT_DOUBLE_EQ(source.volts, 0.02);
    } else {
      EXPECT_EQ(source.name, "VBTI_XP0");
      EXPECT_EQ(source.positive, "A_bti_XP0");
      EXPECT_EQ(source.negative, "A");
      EXPECT_DOUBLE_EQ(source.volts, 0.06);
    }
  }
  EXPECT_EQ(aged.transistor("XN0").gate, "A_bti_XN0");
  EXPECT_EQ(aged.transistor("XP0").gate, "A_bti_XP0");
}

TEST(AgedNetlist, ZeroShiftLeavesTheGateOnItsNet) {
  auto subckt = parse_subckt(inverter, "cell", "inline");
  auto aged = parse_subckt(snaq::netlist::write_aged(subckt, {{"XN0", 0.0}, {"XP0", 0.06}}, "test"), "cell", "aged");
  EXPECT_EQ(aged.sources.size(), 1u);
  EXPECT_EQ(aged.transistor("XN0").gate, "A");
}

TEST(AgedNetlist, BadShiftsAreRefused) {
  auto subckt = parse_subckt(inverter, "cell", "inline");
  EXPECT_THROW(snaq::netlist::write_aged(subckt, {{"XN0", -0.001}}, "test"), Error);
  EXPECT_THROW(snaq::netlist::write_aged(subckt, {{"XN9", 0.02}}, "test"), Error);
}

TEST(KitFiles, UnknownKitLibraryFails) {
  snaq::characterise::Corner corner{"slow", "mos_ss", 1.08, 125, "nokit"};
  EXPECT_THROW(snaq::liberty::read_library(corner.kit_liberty()), Error);
}
