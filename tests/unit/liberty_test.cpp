#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/arcs.h"
#include "characterise/cells.h"
#include "characterise/characterise.h"
#include "characterise/function.h"
#include "liberty/kit.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "text.h"

using snaq::Error;
using snaq::characterise::CellResult;
using snaq::characterise::Function;
using snaq::liberty::Group;
using snaq::liberty::Header;
using snaq::liberty::LibraryCell;
using snaq::liberty::numbers;
using snaq::liberty::parse;

namespace {

std::filesystem::path case_file(const std::string& name) {
  return std::filesystem::path(SNAQ_SOURCE_DIR) / "tests/cases/liberty" / name;
}

Group parse_case(const std::string& name) {
  auto path = case_file(name);
  return parse(snaq::read_file(path), path.string());
}

// The slow library is 2 MB, so it is read once
const Group& kit_slow() {
  static const Group library = snaq::liberty::read_library(
      snaq::kit_path("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"));
  return library;
}

std::string failure(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string value(const Group& group, const std::string& name) {
  auto* found = group.attribute(name);
  return found ? *found : "<missing " + name + ">";
}

}  // namespace

// Parser

TEST(LibertyParser, GroupsAndAttributes) {
  auto library = parse_case("demo.lib");
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.arguments, (std::vector<std::string>{"demo"}));
  EXPECT_EQ(value(library, "delay_model"), "table_lookup");
  EXPECT_EQ(value(library, "time_unit"), "1ns");
  EXPECT_EQ(value(library, "nom_voltage"), "1.08");
  ASSERT_NE(library.complex_attribute("capacitive_load_unit"), nullptr);
  EXPECT_EQ(*library.complex_attribute("capacitive_load_unit"), (std::vector<std::string>{"1", "pf"}));
  EXPECT_EQ(library.attribute("voltage_unit"), nullptr);

  auto cells = library.children("cell");
  ASSERT_EQ(cells.size(), 2u);
  EXPECT_EQ(cells[0]->arguments, (std::vector<std::string>{"sg13g2_and2_1"}));
  EXPECT_EQ(value(*cells[0], "area"), "9.072");
  ASSERT_NE(library.child("cell", "sg13g2_inv_1"), nullptr);
  EXPECT_EQ(value(*library.child("cell", "sg13g2_inv_1"), "area"), "5.4432");
  EXPECT_EQ(library.child("cell", "sg13g2_nocell_1"), nullptr);
}

TEST(LibertyParser, CommentsAreSkipped) {
  auto library = parse_case("demo.lib");
  EXPECT_EQ(library.child("cell", "ghost"), nullptr);
  EXPECT_EQ(library.groups.size(), 2u);
}

TEST(LibertyParser, NestedGroupsAndContinuedLines) {
  auto library = parse_case("demo.lib");
  auto* cell = library.child("cell", "sg13g2_and2_1");
  ASSERT_NE(cell, nullptr);
  auto* input = cell->child("pin", "A");
  ASSERT_NE(input, nullptr);
  EXPECT_EQ(value(*input, "capacitance"), "0.0023");

  auto* output = cell->child("pin", "X");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(value(*output, "function"), "(A&B)");
  auto timings = output->children("timing");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_TRUE(timings[0]->arguments.empty());
  EXPECT_EQ(value(*timings[0], "related_pin"), "A");
  EXPECT_EQ(value(*timings[0], "timing_sense"), "positive_unate");

  auto* table = timings[0]->child("cell_rise", "delay_2x3");
  ASSERT_NE(table, nullptr);
  EXPECT_EQ(numbers(table->complex_attribute("index_1")->at(0)), (std::vector<double>{0.0186, 2.5074}));
  EXPECT_EQ(numbers(table->complex_attribute("index_2")->at(0)), (std::vector<double>{0.001, 0.3, 0.6}));
  auto* values = table->complex_attribute("values");
  ASSERT_NE(values, nullptr);
  ASSERT_EQ(values->size(), 2u);
  EXPECT_EQ(numbers((*values)[0]), (std::vector<double>{0.05, 0.12, 0.25}));
  EXPECT_EQ(numbers((*values)[1]), (std::vector<double>{0.31, 0.42, 0.58}));
}

TEST(LibertyParser, NumberLists) {
  EXPECT_EQ(numbers("1, 2.5, -3e-2"), (std::vector<double>{1, 2.5, -0.03}));
  EXPECT_EQ(numbers(" 0.001,0.3 , "), (std::vector<double>{0.001, 0.3}));
  EXPECT_TRUE(numbers("").empty());
  EXPECT_THROW(numbers("1, x"), Error);
  EXPECT_THROW(numbers("1.2.3"), Error);
  EXPECT_THROW(numbers("0.5ns"), Error);
}

// Garbled text names its file and line

TEST(LibertyParser, MissingSemicolon) {
  // the parser notices at the next statement, on line 5, after a two-line comment
  auto message = failure([] { parse_case("missing_semicolon.lib"); });
  EXPECT_TRUE(contains(message, "missing_semicolon.lib:5:")) << message;
  EXPECT_TRUE(contains(message, "';'")) << message;
}

TEST(LibertyParser, ExtraClosingBrace) {
  auto message = failure([] { parse_case("extra_brace.lib"); });
  EXPECT_TRUE(contains(message, "extra_brace.lib:6:")) << message;
}

TEST(LibertyParser, UnclosedGroupFailsAtTheEnd) {
  auto text = snaq::read_file(case_file("open_brace.lib"));
  auto end_line = 1 + std::count(text.begin(), text.end(), '\n');
  auto message = failure([] { parse_case("open_brace.lib"); });
  EXPECT_TRUE(contains(message, "open_brace.lib:" + std::to_string(end_line) + ":")) << message;
}

TEST(LibertyParser, UnterminatedStringNamesItsFirstLine) {
  auto message = failure([] { parse_case("open_string.lib"); });
  EXPECT_TRUE(contains(message, "open_string.lib:2:")) << message;
  EXPECT_TRUE(contains(message, "string")) << message;
}

TEST(LibertyParser, UnterminatedCommentNamesItsFirstLine) {
  auto message = failure([] { parse_case("open_comment.lib"); });
  EXPECT_TRUE(contains(message, "open_comment.lib:3:")) << message;
  EXPECT_TRUE(contains(message, "comment")) << message;
}

TEST(LibertyParser, EmptyTextAndMissingFileFail) {
  EXPECT_THROW(parse("", "empty"), Error);
  EXPECT_THROW(snaq::liberty::read_library(case_file("no_such.lib")), Error);
}

// Header

TEST(LibertyHeader, KitSlowLibrary) {
  auto header = snaq::liberty::read_header(kit_slow());
  EXPECT_DOUBLE_EQ(header.units.time, 1e-9);
  EXPECT_DOUBLE_EQ(header.units.capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.leakage_power, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.voltage, 1);
  EXPECT_DOUBLE_EQ(header.units.current, 1e-6);
  EXPECT_DOUBLE_EQ(header.units.resistance, 1e3);
  EXPECT_DOUBLE_EQ(header.units.energy(), 1e-12);

  auto& thresholds = header.thresholds;
  EXPECT_EQ(thresholds.input_rise, 50);
  EXPECT_EQ(thresholds.input_fall, 50);
  EXPECT_EQ(thresholds.output_rise, 50);
  EXPECT_EQ(thresholds.output_fall, 50);
  EXPECT_EQ(thresholds.slew_lower_rise, 20);
  EXPECT_EQ(thresholds.slew_lower_fall, 20);
  EXPECT_EQ(thresholds.slew_upper_rise, 80);
  EXPECT_EQ(thresholds.slew_upper_fall, 80);
  EXPECT_EQ(thresholds.slew_derate, 1);

  auto& lines = header.lines;
  EXPECT_NE(std::find(lines.begin(), lines.end(), "time_unit : \"1ns\";"), lines.end());
  EXPECT_NE(std::find(lines.begin(), lines.end(), "capacitive_load_unit (1,pf);"), lines.end());
  EXPECT_NE(std::find(lines.begin(), lines.end(), "slew_derate_from_library : 1;"), lines.end());
}

TEST(LibertyHeader, OwnCompleteHeaderReads) {
  auto header = snaq::liberty::read_header(parse_case("header_good.lib"));
  EXPECT_DOUBLE_EQ(header.units.time, 1e-9);
  EXPECT_DOUBLE_EQ(header.units.capacitance, 1e-12);
  EXPECT_DOUBLE_EQ(header.units.leakage_power, 1e-12);
}

TEST(LibertyHeader, MissingTimeUnitFails) {
  auto message = failure([] { snaq::liberty::read_header(parse_case("header_no_time_unit.lib")); });
  EXPECT_TRUE(contains(message, "time_unit")) << message;
}

TEST(LibertyHeader, UnknownUnitFails) {
  auto message = failure([] { snaq::liberty::read_header(parse_case("header_furlong.lib")); });
  EXPECT_TRUE(contains(message, "time_unit")) << message;
}

TEST(LibertyHeader, GarbledNumberInUnitFails) {
  auto message = failure([] { snaq::liberty::read_header(parse_case("header_two_points.lib")); });
  EXPECT_TRUE(contains(message, "time_unit")) << message;
}

// Kit index and area

TEST(KitIndex, Inv8SlowIndex) {
  auto index = snaq::liberty::cell_index(kit_slow(), "sg13g2_inv_8");
  EXPECT_EQ(index.slew, (std::vector<double>{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074}));
  EXPECT_EQ(index.load, (std::vector<double>{0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4}));
}

TEST(KitIndex, CellNotInTheLibraryFails) {
  auto message = failure([] { snaq::liberty::cell_index(kit_slow(), "sg13g2_nocell_1"); });
  EXPECT_TRUE(contains(message, "sg13g2_nocell_1")) << message;
}

TEST(KitArea, Inv8FromTheLef) {
  // The LEF gives SIZE 4.8 BY 3.78 for sg13g2_inv_8
  double area = snaq::liberty::lef_area(snaq::liberty::kit_lef(), "sg13g2_inv_8");
  EXPECT_NEAR(area, 4.8 * 3.78, 1e-12);

  auto* cell = kit_slow().child("cell", "sg13g2_inv_8");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(value(*cell, "area"), "18.144");
  EXPECT_NEAR(area, std::stod(value(*cell, "area")), 1e-9);
}

TEST(KitArea, MissingMacroFails) {
  EXPECT_THROW(snaq::liberty::lef_area(snaq::liberty::kit_lef(), "sg13g2_nocell_1"), Error);
  EXPECT_THROW(snaq::liberty::lef_area(snaq::liberty::kit_lef(), "sg13g2_inv"), Error);
  EXPECT_THROW(snaq::liberty::lef_area(case_file("no_such.lef"), "sg13g2_inv_8"), Error);
}

// Writer round trip

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;
constexpr double pw = 1e-12;

// Per state, by slew row and load column. For pin A (states 0 and 1) and for pin B
// (states 2 and 3) the slower state changes from point to point; states 0 and 1
// also have the slower state carry the smaller slew and energy.
struct Values {
  double delay[2][2][2];  // by edge, slew, load; ps
  double slew[2][2][2];   // ps
  double energy[2][2][2];  // fJ
};

const Values xor_values[4] = {
    {{{{50, 70}, {95, 60}}, {{20, 90}, {60, 120}}},
     {{{10, 80}, {30, 15}}, {{35, 60}, {45, 20}}},
     {{{1, 3}, {4, 5}}, {{9, 2}, {6, 4}}}},
    {{{{40, 75}, {90, 70}}, {{25, 85}, {65, 110}}},
     {{{90, 50}, {40, 12}}, {{15, 70}, {40, 30}}},
     {{{8, 2}, {7, 3}}, {{2, 5}, {3, 6}}}},
    {{{{31, 52}, {63, 84}}, {{22, 41}, {57, 99}}},
     {{{11, 21}, {31, 41}}, {{13, 23}, {33, 43}}},
     {{{1.5, 2.5}, {3.5, 4.5}}, {{1.25, 2.25}, {3.25, 4.25}}}},
    {{{{33, 51}, {61, 88}}, {{21, 43}, {55, 101}}},
     {{{12, 22}, {32, 42}}, {{14, 24}, {34, 44}}},
     {{{2.5, 1.5}, {4.5, 3.5}}, {{2.75, 1.75}, {4.75, 3.75}}}},
};

const Values inv_values = {{{{12, 140}, {45, 180}}, {{9, 95}, {38, 130}}},
                           {{{8, 210}, {60, 230}}, {{6, 150}, {50, 170}}},
                           {{{0.5, 0.75}, {1.25, 1.5}}, {{0.25, 0.5}, {1, 1.75}}}};

snaq::characterise::Grid grid_of(const std::vector<const Values*>& states) {
  snaq::characterise::Grid grid;
  grid.slew = {20 * ps, 400 * ps};
  grid.load = {1 * ff, 50 * ff};
  for (auto* values : states) {
    std::map<snaq::characterise::PointKey, snaq::characterise::Point> points;
    for (int i = 0; i < 2; ++i)
      for (int j = 0; j < 2; ++j) {
        snaq::characterise::Point point;
        for (int edge = 0; edge < 2; ++edge) {
          point.delay[edge] = values->delay[edge][i][j] * ps;
          point.slew[edge] = values->slew[edge][i][j] * ps;
          point.energy[edge] = values->energy[edge][i][j] * ff;
        }
        points[{grid.slew[i], grid.load[j]}] = point;
      }
    grid.points.push_back(points);
  }
  return grid;
}

struct Written {
  snaq::characterise::Cell xor2{"sg13g2_xor2_1", {"A", "B"}, "X", Function::parse("A^B")};
  snaq::characterise::Cell inv{"sg13g2_inv_1", {"A"}, "Y", Function::parse("!A")};
  Header header;
  std::string text;
  Group library;

  Written() {
    header = snaq::liberty::read_header(kit_slow());
    snaq::characterise::Corner corner{"slow", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C"};

    LibraryCell xor_entry;
    xor_entry.cell = &xor2;
    xor_entry.area = 12.7008;
    auto& result = xor_entry.result;
    result.cell = xor2.name;
    result.corner_state = "slow";
    result.states = snaq::characterise::side_states(xor2);
    result.grid = grid_of({&xor_values[0], &xor_values[1], &xor_values[2], &xor_values[3]});
    result.capacitance["A"] = {2.1 * ff, 2.3 * ff, 2.0 * ff, 2.2 * ff, 2.25 * ff, 2.35 * ff};
    result.capacitance["B"] = {2.5 * ff, 2.7 * ff, 2.4 * ff, 2.6 * ff, 2.65 * ff, 2.75 * ff};
    std::vector<double> powers = {100 * pw, 250 * pw, 300 * pw, 120 * pw};
    auto vectors = snaq::characterise::input_vectors(xor2.inputs);
    for (size_t i = 0; i < vectors.size(); ++i) result.leakage.push_back({vectors[i], powers[i]});

    LibraryCell inv_entry;
    inv_entry.cell = &inv;
    inv_entry.area = 5.4432;
    inv_entry.result.cell = inv.name;
    inv_entry.result.corner_state = "slow";
    inv_entry.result.states = snaq::characterise::side_states(inv);
    inv_entry.result.grid = grid_of({&inv_values});
    inv_entry.result.capacitance["A"] = {1.8 * ff, 1.9 * ff, 1.7 * ff, 1.85 * ff, 1.88 * ff, 1.95 * ff};
    inv_entry.result.leakage = {{{{"A", false}}, 40 * pw}, {{{"A", true}}, 60 * pw}};

    text = snaq::liberty::write_library("snaq_slow_1p08V_125C", "round trip", header, corner,
                                        {xor_entry, inv_entry});
    library = parse(text, "round trip");
  }
};

const Written& written() {
  static const Written library;
  return library;
}

void expect_near_all(const std::vector<double>& got, const std::vector<double>& expected, const std::string& what) {
  ASSERT_EQ(got.size(), expected.size()) << what;
  for (size_t i = 0; i < got.size(); ++i)
    EXPECT_NEAR(got[i], expected[i], 1e-9 * std::abs(expected[i])) << what << " [" << i << "]";
}

// Rows of a table group, in library units
std::vector<std::vector<double>> rows(const Group& parent, const std::string& name) {
  auto tables = parent.children(name);
  if (tables.size() != 1) return {};
  auto* values = tables[0]->complex_attribute("values");
  if (!values) return {};
  std::vector<std::vector<double>> result;
  for (auto& row : *values) result.push_back(numbers(row));
  return result;
}

using Field = double (Values::*)[2][2][2];

// The values are in ps and fJ, and the library holds ns and pJ
void expect_table(const Group& parent, const std::string& name, const Values& values, Field field, int edge) {
  auto got = rows(parent, name);
  ASSERT_EQ(got.size(), 2u) << name;
  for (int i = 0; i < 2; ++i)
    expect_near_all(got[i], {(values.*field)[edge][i][0] * 1e-3, (values.*field)[edge][i][1] * 1e-3},
                    name + " row " + std::to_string(i));
}

// The default arc of two states at each point, built by hand: delay and energy of the
// state with the larger delay on that edge, and the larger of the two slews
Values default_of(const Values& first, const Values& second) {
  Values result{};
  for (int edge = 0; edge < 2; ++edge)
    for (int i = 0; i < 2; ++i)
      for (int j = 0; j < 2; ++j) {
        auto& pick = second.delay[edge][i][j] > first.delay[edge][i][j] ? second : first;
        result.delay[edge][i][j] = pick.delay[edge][i][j];
        result.slew[edge][i][j] = std::max(first.slew[edge][i][j], second.slew[edge][i][j]);
        result.energy[edge][i][j] = pick.energy[edge][i][j];
      }
  return result;
}

void expect_arc(const Group& timing, const Group& power, const Values& values) {
  for (int edge = 0; edge < 2; ++edge) {
    auto direction = std::string(edge == 0 ? "rise" : "fall");
    expect_table(timing, "cell_" + direction, values, &Values::delay, edge);
    expect_table(timing, direction + "_transition", values, &Values::slew, edge);
    expect_table(power, direction + "_power", values, &Values::energy, edge);
  }
}

const Group* output_pin(const std::string& cell, const std::string& pin) {
  auto* group = written().library.child("cell", cell);
  return group ? group->child("pin", pin) : nullptr;
}

std::vector<const Group*> for_pin(const Group& output, const std::string& type, const std::string& pin) {
  std::vector<const Group*> found;
  for (auto* group : output.children(type))
    if (group->attribute("related_pin") && *group->attribute("related_pin") == pin) found.push_back(group);
  return found;
}

const Group* with_when(const std::vector<const Group*>& groups, const std::string* when) {
  for (auto* group : groups) {
    auto* condition = group->attribute("when");
    if (!when && !condition) return group;
    if (when && condition && *condition == *when) return group;
  }
  return nullptr;
}

}  // namespace

TEST(LibertyWriter, HeaderRoundTrips) {
  auto& library = written().library;
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.arguments, (std::vector<std::string>{"snaq_slow_1p08V_125C"}));
  EXPECT_EQ(written().text.rfind("/* round trip */", 0), 0u);

  auto header = snaq::liberty::read_header(library);
  auto& kit = written().header;
  EXPECT_EQ(header.units.time, kit.units.time);
  EXPECT_EQ(header.units.capacitance, kit.units.capacitance);
  EXPECT_EQ(header.units.leakage_power, kit.units.leakage_power);
  EXPECT_EQ(header.units.voltage, kit.units.voltage);
  EXPECT_EQ(header.thresholds.slew_lower_rise, 20);
  EXPECT_EQ(header.thresholds.slew_upper_fall, 80);
  EXPECT_EQ(value(library, "nom_voltage"), "1.08");
  EXPECT_EQ(value(library, "nom_temperature"), "125");
}

TEST(LibertyWriter, CellPinsAndLeakageInLibraryUnits) {
  auto* cell = written().library.child("cell", "sg13g2_xor2_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_NEAR(std::stod(value(*cell, "area")), 12.7008, 1e-9);

  // (100 + 250 + 300 + 120) / 4 pW
  EXPECT_NEAR(std::stod(value(*cell, "cell_leakage_power")), 192.5, 1e-9);
  auto leakages = cell->children("leakage_power");
  ASSERT_EQ(leakages.size(), 4u);
  std::vector<std::string> conditions = {"!A&!B", "!A&B", "A&!B", "A&B"};
  std::vector<double> powers = {100, 250, 300, 120};
  for (size_t i = 0; i < 4; ++i) {
    EXPECT_EQ(value(*leakages[i], "when"), conditions[i]);
    EXPECT_NEAR(std::stod(value(*leakages[i], "value")), powers[i], 1e-9);
  }

  auto* input = cell->child("pin", "A");
  ASSERT_NE(input, nullptr);
  EXPECT_EQ(value(*input, "direction"), "input");
  EXPECT_NEAR(std::stod(value(*input, "capacitance")), 0.0022, 1e-12);
  EXPECT_NEAR(std::stod(value(*input, "rise_capacitance")), 0.0021, 1e-12);
  EXPECT_NEAR(std::stod(value(*input, "fall_capacitance")), 0.0023, 1e-12);
  ASSERT_NE(input->complex_attribute("rise_capacitance_range"), nullptr);
  EXPECT_EQ(*input->complex_attribute("rise_capacitance_range"), (std::vector<std::string>{"0.002", "0.0022"}));
  EXPECT_EQ(*input->complex_attribute("fall_capacitance_range"), (std::vector<std::string>{"0.00225", "0.00235"}));
  EXPECT_NEAR(std::stod(value(*input, "max_transition")), 0.4, 1e-12);

  auto* output = cell->child("pin", "X");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(value(*output, "direction"), "output");
  EXPECT_EQ(value(*output, "function"), "A^B");
  EXPECT_NEAR(std::stod(value(*output, "max_capacitance")), 0.05, 1e-12);
}

TEST(LibertyWriter, TableIndexInNanosecondsAndPicofarads) {
  auto* output = output_pin("sg13g2_xor2_1", "X");
  ASSERT_NE(output, nullptr);
  for (auto* timing : output->children("timing"))
    for (auto& table : timing->groups) {
      expect_near_all(numbers(table.complex_attribute("index_1")->at(0)), {0.02, 0.4}, table.type);
      expect_near_all(numbers(table.complex_attribute("index_2")->at(0)), {0.001, 0.05}, table.type);
    }
}

TEST(LibertyWriter, DefaultAndStateArcsPerPin) {
  auto* output = output_pin("sg13g2_xor2_1", "X");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(output->children("timing").size(), 6u);
  EXPECT_EQ(output->children("internal_power").size(), 6u);
  for (auto pin : {"A", "B"}) {
    auto timings = for_pin(*output, "timing", pin);
    ASSERT_EQ(timings.size(), 3u) << pin;
    int defaults = 0;
    for (auto* timing : timings) {
      bool has_when = timing->attribute("when") != nullptr;
      bool has_sdf = timing->attribute("sdf_cond") != nullptr;
      EXPECT_EQ(has_when, has_sdf) << pin;
      if (!has_when) ++defaults;
      EXPECT_EQ(value(*timing, "timing_type"), "combinational");
    }
    EXPECT_EQ(defaults, 1) << pin;
  }
}

TEST(LibertyWriter, DefaultArcHoldsTheSlowestDelayAndTheLargestSlew) {
  auto* output = output_pin("sg13g2_xor2_1", "X");
  ASSERT_NE(output, nullptr);
  std::vector<std::pair<std::string, Values>> pins = {{"A", default_of(xor_values[0], xor_values[1])},
                                                       {"B", default_of(xor_values[2], xor_values[3])}};
  for (auto& [pin, expected] : pins) {
    SCOPED_TRACE("pin " + pin);
    auto* timing = with_when(for_pin(*output, "timing", pin), nullptr);
    auto* power = with_when(for_pin(*output, "internal_power", pin), nullptr);
    ASSERT_NE(timing, nullptr);
    ASSERT_NE(power, nullptr);
    EXPECT_EQ(value(*timing, "timing_sense"), "non_unate");
    expect_arc(*timing, *power, expected);
  }
}

TEST(LibertyWriter, DefaultArcSlewIsTheLargest) {
  // at 20 ps and 1 fF pin A's rise is slowest in state 0, whose slew is 10 ps against 90 ps
  auto* output = output_pin("sg13g2_xor2_1", "X");
  ASSERT_NE(output, nullptr);
  auto* timing = with_when(for_pin(*output, "timing", "A"), nullptr);
  ASSERT_NE(timing, nullptr);
  auto table = rows(*timing, "rise_transition");
  ASSERT_EQ(table.size(), 2u);
  EXPECT_NEAR(table[0][0], 0.09, 1e-12);
}

TEST(LibertyWriter, StateArcsHoldTheirOwnValues) {
  auto* output = output_pin("sg13g2_xor2_1", "X");
  ASSERT_NE(output, nullptr);
  struct Expected {
    std::string pin, when, sdf, sense;
    const Values* values;
  };
  std::vector<Expected> states = {
      {"A", "!B", "B == 1'b0", "positive_unate", &xor_values[0]},
      {"A", "B", "B == 1'b1", "negative_unate", &xor_values[1]},
      {"B", "!A", "A == 1'b0", "positive_unate", &xor_values[2]},
      {"B", "A", "A == 1'b1", "negative_unate", &xor_values[3]},
  };
  for (auto& state : states) {
    SCOPED_TRACE(state.pin + " when " + state.when);
    auto* timing = with_when(for_pin(*output, "timing", state.pin), &state.when);
    auto* power = with_when(for_pin(*output, "internal_power", state.pin), &state.when);
    ASSERT_NE(timing, nullptr);
    ASSERT_NE(power, nullptr);
    EXPECT_EQ(value(*timing, "sdf_cond"), state.sdf);
    EXPECT_EQ(value(*timing, "timing_sense"), state.sense);
    expect_arc(*timing, *power, *state.values);
  }
}

TEST(LibertyWriter, SingleStatePinHasOnlyTheDefaultArc) {
  auto* output = output_pin("sg13g2_inv_1", "Y");
  ASSERT_NE(output, nullptr);
  EXPECT_EQ(value(*output, "function"), "!A");
  auto timings = output->children("timing");
  auto powers = output->children("internal_power");
  ASSERT_EQ(timings.size(), 1u);
  ASSERT_EQ(powers.size(), 1u);
  EXPECT_EQ(timings[0]->attribute("when"), nullptr);
  EXPECT_EQ(timings[0]->attribute("sdf_cond"), nullptr);
  EXPECT_EQ(powers[0]->attribute("when"), nullptr);
  EXPECT_EQ(value(*timings[0], "timing_sense"), "negative_unate");
  expect_arc(*timings[0], *powers[0], inv_values);

  auto* cell = written().library.child("cell", "sg13g2_inv_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_NEAR(std::stod(value(*cell, "cell_leakage_power")), 50, 1e-9);
}

// Rows of a values list are separated by commas, with none after the last
TEST(LibertyWriter, CommaBetweenRowsAndNoneAfterTheLast) {
  auto& text = written().text;
  int tables = 0;
  for (size_t at = text.find("values ( \\\n"); at != std::string::npos; at = text.find("values ( \\\n", at + 1)) {
    ++tables;
    auto lines = snaq::split(text.substr(at, text.find(");", at) - at), '\n');
    while (!lines.empty() && snaq::trim(lines.back()).empty()) lines.pop_back();
    ASSERT_EQ(lines.size(), 3u) << text.substr(at, 200);
    EXPECT_EQ(snaq::trim(lines[1]).substr(snaq::trim(lines[1]).size() - 4), "\", \\");
    EXPECT_EQ(snaq::trim(lines[2]).substr(snaq::trim(lines[2]).size() - 3), "\" \\");
  }
  EXPECT_GT(tables, 0);
}

// The middle entry of each axis, the upper one of an even count, times the unit
TEST(IndexCentre, MiddleSlewAndLoadInSeconds) {
  snaq::liberty::Units units;
  units.time = 1e-9;
  units.capacitance = 1e-12;
  auto centre = snaq::liberty::index_centre({{0.01, 0.1, 0.3, 1.0, 2.5}, {0.001, 0.01, 0.05, 0.2}}, units, "a cell");
  EXPECT_DOUBLE_EQ(centre.slew, 0.3e-9);
  EXPECT_DOUBLE_EQ(centre.load, 0.05e-12);
  EXPECT_THROW(snaq::liberty::index_centre({{}, {0.001}}, units, "a cell"), Error);
  EXPECT_THROW(snaq::liberty::index_centre({{0.01}, {}}, units, "a cell"), Error);
}
