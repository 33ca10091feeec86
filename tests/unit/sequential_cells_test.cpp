#include <filesystem>

#include <gtest/gtest.h>

#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "error_text.h"

namespace fs = std::filesystem;
using namespace snaq::characterise;

namespace {

const fs::path cases = fs::path(SNAQ_SOURCE_DIR) / "tests/cases/cells";

std::string failure(const std::string& file) {
  try {
    read_cells(cases / file);
  } catch (const snaq::Error& error) {
    return error.what();
  }
  return "";
}

SideState state_of(const Cell& cell, const std::string& key) {
  for (auto& state : side_states(cell))
    if (state.key() == key) return state;
  throw snaq::Error("no side state " + key);
}

}  // namespace

TEST(FlipFlopEntry, GoodEntryReads) {
  auto cells = read_cells(cases / "flop_good.toml");
  auto& cell = cells.at(0);
  ASSERT_TRUE(cell.sequential());
  EXPECT_EQ(cell.output_pins(), (std::vector<std::string>{"Q", "Q_N"}));
  EXPECT_EQ(cell.ff->clocked_on, "CLK");
  EXPECT_EQ(cell.ff->next_state.text(), "D");
  EXPECT_EQ(cell.ff->clear->text(), "!RESET_B");
  EXPECT_EQ(cell.storage, (std::map<std::string, bool>{{"net2", false}, {"net5", true}}));
}

// The master loop follows D while the clock is low and holds the bit while it is high
TEST(FlipFlopEntry, MasterNetsFollowDataWhileTheClockIsLow) {
  auto cells = read_cells(fs::path(SNAQ_SOURCE_DIR) / "cells/cells.toml");
  auto& cell = find_cell(cells, "sg13g2_dfrbp_1");
  auto low = cell.storage_levels({{"CLK", false}, {"D", true}, {"RESET_B", true}}, false);
  EXPECT_EQ(low, (std::map<std::string, bool>{{"net2", true}, {"net4", true}, {"net5", false}, {"net6", false}}));
  auto high = cell.storage_levels({{"CLK", true}, {"D", true}, {"RESET_B", true}}, false);
  EXPECT_EQ(high, (std::map<std::string, bool>{{"net2", true}, {"net4", false}, {"net5", false}, {"net6", true}}));
  auto cleared = cell.storage_levels({{"CLK", false}, {"D", true}, {"RESET_B", false}}, false);
  EXPECT_EQ(cleared.at("net4"), false);
}

TEST(FlipFlopEntry, MissingFfFailsNamingTheCell) {
  auto text = failure("flop_without_ff.toml");
  EXPECT_NE(text.find("cell sg13g2_dfrbp_1"), std::string::npos) << text;
  EXPECT_NE(text.find("no ff entry"), std::string::npos) << text;
}

TEST(FlipFlopEntry, PinTheCellLacksFailsNamingTheCell) {
  for (auto [file, pin] : {std::pair{"flop_clock_not_a_pin.toml", "CK"}, std::pair{"flop_data_not_a_pin.toml", "DATA"}}) {
    auto text = failure(file);
    EXPECT_NE(text.find("cell sg13g2_dfrbp_1"), std::string::npos) << text;
    EXPECT_NE(text.find(std::string(pin) + ", which is not an input"), std::string::npos) << text;
  }
}

TEST(FlipFlopEntry, StateVariableUsedByNoOutputFailsNamingTheCell) {
  auto text = failure("flop_unused_state.toml");
  EXPECT_NE(text.find("cell sg13g2_dfrbp_1"), std::string::npos) << text;
  EXPECT_NE(text.find("state variable IQN is used by no output"), std::string::npos) << text;
}

TEST(FlipFlopArcs, ClockAndClearStates) {
  auto cell = read_cells(cases / "flop_good.toml").at(0);
  auto states = side_states(cell);
  ASSERT_EQ(states.size(), 10u);
  EXPECT_TRUE(side_states(cell, "D").empty());

  auto clock = state_of(cell, "CLK->Q");
  EXPECT_EQ(clock.type, ArcType::rising_edge);
  EXPECT_EQ(clock.sense(), "non_unate");
  EXPECT_EQ(clock.start_inputs(cell, rise), (std::map<std::string, bool>{{"CLK", false}, {"D", true}, {"RESET_B", true}}));
  EXPECT_FALSE(clock.start_bit(cell, rise));
  EXPECT_EQ(clock.start_inputs(cell, fall), (std::map<std::string, bool>{{"CLK", false}, {"D", false}, {"RESET_B", true}}));
  EXPECT_TRUE(clock.start_bit(cell, fall));
  EXPECT_TRUE(clock.input_rising(rise) && clock.input_rising(fall));

  // Q_N rises where a 0 is clocked in
  auto inverse = state_of(cell, "CLK->Q_N");
  EXPECT_EQ(inverse.start_inputs(cell, rise).at("D"), false);
  EXPECT_TRUE(inverse.start_bit(cell, rise));

  auto clear = state_of(cell, "RESET_B->Q:CLK&!D");
  EXPECT_EQ(clear.type, ArcType::clear);
  EXPECT_EQ(clear.sense(), "positive_unate");
  EXPECT_EQ(clear.output_edges(), std::vector<Transition>{fall});
  EXPECT_FALSE(clear.input_rising(fall));
  EXPECT_TRUE(clear.start_bit(cell, fall));
  EXPECT_EQ(clear.start_inputs(cell, fall), (std::map<std::string, bool>{{"CLK", true}, {"D", false}, {"RESET_B", true}}));

  auto preset = state_of(cell, "RESET_B->Q_N:!CLK&D");
  EXPECT_EQ(preset.type, ArcType::preset);
  EXPECT_EQ(preset.sense(), "negative_unate");
  EXPECT_EQ(preset.output_edges(), std::vector<Transition>{rise});
}

TEST(FlipFlopArcs, NextBitAndStoredVectors) {
  auto cell = read_cells(cases / "flop_good.toml").at(0);
  std::map<std::string, bool> low_clock{{"CLK", false}, {"D", true}, {"RESET_B", true}};
  EXPECT_TRUE(next_bit(cell, low_clock, false, "CLK", true));
  EXPECT_FALSE(next_bit(cell, low_clock, false, "D", false));
  EXPECT_FALSE(next_bit(cell, low_clock, true, "RESET_B", false));
  std::map<std::string, bool> high_clock{{"CLK", true}, {"D", false}, {"RESET_B", true}};
  EXPECT_TRUE(next_bit(cell, high_clock, true, "CLK", false));

  auto vectors = stored_vectors(cell);
  ASSERT_EQ(vectors.size(), 12u);
  for (auto& vector : vectors)
    if (!vector.inputs.at("RESET_B")) EXPECT_FALSE(vector.bit);
  EXPECT_EQ(stored_condition(cell, {{{"CLK", false}, {"D", false}, {"RESET_B", true}}, true}),
            "!CLK&!D&RESET_B&Q&!Q_N");
  EXPECT_EQ(stored_condition(cell, {{{"CLK", true}, {"D", true}, {"RESET_B", false}}, false}),
            "CLK&D&!RESET_B&!Q&Q_N");
}
