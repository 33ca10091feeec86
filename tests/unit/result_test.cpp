#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/characterise.h"
#include "text.h"

using namespace snaq::characterise;

namespace {

Cell inverter() { return {"sg13g2_inv_8", {"A"}, "Y", Function::parse("!A")}; }

CellResult sample() {
  CellResult result;
  result.cell = "sg13g2_inv_8";
  result.corner_state = "slow";
  result.states = side_states(inverter());
  result.grid.slew = {1e-11, 2e-10};
  result.grid.load = {1e-15, 1e-13};
  result.grid.points.resize(1);
  double value = 1e-12;
  for (double slew : result.grid.slew)
    for (double load : result.grid.load) {
      Point point;
      for (auto edge : {rise, fall}) {
        point.delay[edge] = value += 1e-12;
        point.slew[edge] = value += 1e-12;
        point.energy[edge] = -(value += 1e-12) * 1e-3;
        point.input_capacitance[edge] = (value += 1e-12) * 1e-3;
      }
      result.grid.points[0][{slew, load}] = point;
    }
  result.misses.push_back({0, "cell_rise", 1e-11, 1e-15, 2e-12, 3e-12});
  result.capacitance["A"] = {2.1e-14, 2.2e-14, 2e-14, 2.3e-14, 2.05e-14, 2.35e-14};
  result.leakage.push_back({{{"A", false}}, 1.06e-9});
  result.leakage.push_back({{{"A", true}}, 3.77e-9});
  result.cost = {441, 3, 6, 1, 2, 3, 4, 5, 7.5, 8.25, 9.125};
  return result;
}

}  // namespace

TEST(CellResultJson, RoundTripKeepsEveryFigure) {
  auto original = sample();
  auto copy = cell_result_from_json(nlohmann::json::parse(to_json(original).dump()), inverter());
  EXPECT_EQ(copy.grid.slew, original.grid.slew);
  EXPECT_EQ(copy.grid.load, original.grid.load);
  for (auto& [key, point] : original.grid.points[0])
    for (auto edge : {rise, fall}) {
      auto& other = copy.grid.points.at(0).at(key);
      EXPECT_EQ(other.delay[edge], point.delay[edge]);
      EXPECT_EQ(other.slew[edge], point.slew[edge]);
      EXPECT_EQ(other.energy[edge], point.energy[edge]);
      EXPECT_EQ(other.input_capacitance[edge], point.input_capacitance[edge]);
    }
  EXPECT_EQ(copy.states.at(0).pin, "A");
  EXPECT_FALSE(copy.states.at(0).positive);
  EXPECT_EQ(copy.misses.at(0).table, "cell_rise");
  EXPECT_EQ(copy.capacitance.at("A").fall_high, 2.35e-14);
  EXPECT_EQ(copy.leakage.at(1).power, 3.77e-9);
  EXPECT_EQ(copy.cost.edges, 441);
  EXPECT_EQ(copy.cost.reruns, 3);
  EXPECT_EQ(copy.cost.extensions, 6);
  EXPECT_EQ(copy.cost.energy_extensions, 1);
  EXPECT_EQ(copy.cost.edge_extensions, 2);
  EXPECT_EQ(copy.cost.doubled_extensions, 3);
  EXPECT_EQ(copy.cost.retries, 4);
  EXPECT_EQ(copy.cost.deck_loads, 5);
  EXPECT_EQ(copy.cost.analysis_seconds, 7.5);
  EXPECT_EQ(copy.cost.cpu_seconds, 8.25);
  EXPECT_EQ(copy.cost.wall_seconds, 9.125);
  EXPECT_EQ(copy.excluded_pins(), std::set<std::string>{"A"});
}

TEST(CellResultJson, GarbledResultsFail) {
  auto json = to_json(sample());
  auto without_leakage = json;
  without_leakage.erase("leakage");
  EXPECT_THROW(cell_result_from_json(without_leakage, inverter()), snaq::Error);

  auto short_point = json;
  short_point["states"][0]["points"][0].erase(9);
  EXPECT_THROW(cell_result_from_json(short_point, inverter()), snaq::Error);

  Cell other{"sg13g2_nor3_2", {"A", "B", "C"}, "Y", Function::parse("!(A|B|C)")};
  EXPECT_THROW(cell_result_from_json(json, other), snaq::Error);
}
