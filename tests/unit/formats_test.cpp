#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/cells.h"
#include "characterise/characterise.h"
#include "formats/columns.h"
#include "formats/files.h"
#include "report/derate.h"
#include "report/findings.h"
#include "error_text.h"
#include "report_cases.h"
#include "text.h"

using namespace snaq::formats;

namespace {

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// `text` with the first `from` replaced by `to`
std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no " + from + " in " + text);
  return text.replace(at, from.size(), to);
}

const Columns three = {"cell", "gamma", "dvth_mv"};

}  // namespace

// Columns

TEST(Csv, ColumnsInAnyOrderAreReadByName) {
  auto rows = read_csv("dvth_mv,cell,gamma\n65.5,inv,0.8\n\n23.8,buf,0.2\n", three, "shifts");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].at("cell"), "inv");
  EXPECT_EQ(rows[0].at("gamma"), "0.8");
  EXPECT_EQ(rows[1].at("dvth_mv"), "23.8");
  EXPECT_EQ(rows[1].line, 4u);
}

TEST(Csv, MissingRenamedOrAddedColumnFailsNamingIt) {
  EXPECT_TRUE(contains(error_of([] { read_csv("cell,gamma\ninv,0.8\n", three, "shifts"); }), "no column 'dvth_mv'"));
  EXPECT_TRUE(contains(error_of([] { read_csv("cell,gamma,dvth\ninv,0.8,65\n", three, "shifts"); }),
                       "no column 'dvth_mv' among cell, gamma, dvth"));
  EXPECT_TRUE(contains(error_of([] { read_csv("cell,gamma,dvth_mv,extra\ninv,0.8,65,1\n", three, "shifts"); }),
                       "unknown column 'extra'"));
  EXPECT_TRUE(contains(error_of([] { read_csv("cell,gamma,dvth_mv,gamma\ninv,0.8,65,1\n", three, "shifts"); }),
                       "column 'gamma' appears twice"));
}

TEST(Csv, RowOfTheWrongLengthOrNoHeaderFails) {
  EXPECT_TRUE(contains(error_of([] { read_csv("cell,gamma,dvth_mv\ninv,0.8\n", three, "shifts"); }),
                       "shifts line 2: 2 fields, not 3"));
  EXPECT_TRUE(contains(error_of([] { read_csv("", three, "shifts"); }), "no header line"));
  EXPECT_TRUE(contains(error_of([] { read_csv("\n\n", three, "shifts"); }), "no header line"));
}

TEST(Csv, LineInTheColumnsOrderWithEveryFieldOnce) {
  EXPECT_EQ(csv_header(three), "cell,gamma,dvth_mv");
  EXPECT_EQ(csv_line(three, {{"dvth_mv", "65"}, {"cell", "inv"}, {"gamma", "0.8"}}), "inv,0.8,65");
  EXPECT_TRUE(contains(error_of([] { csv_line(three, {{"cell", "inv"}, {"gamma", "0.8"}}); }), "2 fields for 3"));
  EXPECT_TRUE(contains(error_of([] { csv_line(three, {{"cell", "inv"}, {"gamma", "0.8"}, {"dvth", "65"}}); }),
                       "no field for column 'dvth_mv'"));
}

// Each file's writer and reader

TEST(ShiftsFile, WrittenAndReadByItsColumns) {
  auto text = snaq::report::shifts_csv({{"sg13g2_inv_8", "XP0", {"pmos", 1, 0.8, 65.5187}},
                                        {"sg13g2_inv_8", "XN0", {"nmos", 1, 0.2, 23.8371}}});
  EXPECT_EQ(snaq::split(text, '\n').at(0), csv_header(shift_columns()));
  auto shifts = snaq::report::parse_shifts(text, "shifts");
  EXPECT_EQ(shifts.at("sg13g2_inv_8").at("XP0").type, "pmos");
  EXPECT_DOUBLE_EQ(shifts.at("sg13g2_inv_8").at("XN0").millivolts, 23.8371);
  EXPECT_DOUBLE_EQ(shifts.at("sg13g2_inv_8").at("XN0").gamma, 0.2);

  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_shifts(replaced(text, "dvth_mv", "dvth"), "shifts"); }),
                       "no column 'dvth_mv'"));
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_shifts(replaced(text, ",gamma", ""), "shifts"); }),
                       "no column 'gamma'"));
}

TEST(DerateFile, WrittenAndReadByItsColumns) {
  auto units = report_cases::nanoseconds_and_picofarads();
  snaq::report::Derate derate{units, {{"sg13g2_inv_8", "A", "default", "cell_rise", 0.3294, 0.1296, 0.2, 0.21, 0.01}}};
  auto text = snaq::report::derate_csv(derate);
  EXPECT_EQ(snaq::split(text, '\n').at(0), csv_header(derate_columns(snaq::report::unit_columns(units))));
  EXPECT_TRUE(contains(text, "input_slew_ns"));
  auto back = snaq::report::parse_derate(text, units, "derate");
  ASSERT_EQ(back.rows.size(), 1u);
  EXPECT_DOUBLE_EQ(back.rows[0].slew, 0.3294);
  EXPECT_DOUBLE_EQ(back.rows[0].increase, 0.01);

  auto renamed = replaced(text, "increase_ns", "increase");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_derate(renamed, units, "derate"); }),
                       "no column 'increase_ns'"));
}

TEST(FindingsFile, WrittenAndReadByItsColumns) {
  snaq::report::Report report;
  report.units = report_cases::nanoseconds_and_picofarads();
  snaq::report::Finding finding;
  finding.cell = "sg13g2_inv_8";
  finding.pin = "A";
  finding.when = "default";
  finding.table = "cell_fall";
  finding.devices = "XN0 +23.8 mV";
  finding.centre = {0.3294, 0.1296, 200e-12, 220e-12};
  finding.largest = {2.5074, 2.4, 1000e-12, 1150e-12};
  finding.smallest = {0.0186, 0.001, 10e-12, 10.5e-12};
  finding.points = 49;
  finding.points_past = 3;
  finding.shares = {20.01, true, {{"XN0", false, 12.246, 61.2}, {"XN1", true, 8.024, 40.1}}};
  report.findings = {finding};
  auto text = snaq::report::findings_csv(report);
  EXPECT_EQ(snaq::split(text, '\n').at(0),
            csv_header(findings_columns(snaq::report::unit_columns(report.units))));
  EXPECT_TRUE(contains(text, ",20.0100,XN1,XN0 12.2460; XN1 8.0240,XN0 61.20; XN1 40.10,101.30\n")) << text;

  auto rows = snaq::report::parse_findings(text, report.units, "findings");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].table, "cell_fall");
  EXPECT_DOUBLE_EQ(rows[0].slew, 0.3294);
  EXPECT_DOUBLE_EQ(rows[0].load, 0.1296);
  EXPECT_NEAR(rows[0].centre_ps, 20, 1e-9);
  EXPECT_NEAR(rows[0].centre_percent, 10, 1e-9);
  EXPECT_NEAR(rows[0].direct_ps, 20.01, 1e-9);
  EXPECT_EQ(rows[0].shares, (std::vector<std::pair<std::string, double>>{{"XN0", 61.2}, {"XN1", 40.1}}));

  auto renamed = replaced(text, "centre_ps", "centre");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_findings(renamed, report.units, "findings"); }),
                       "no column 'centre_ps'"));
  for (auto column : {"direct_ps", "held_on", "device_ps", "shares_pct", "share_sum_pct"})
    EXPECT_TRUE(contains(
        error_of([&] { snaq::report::parse_findings(replaced(text, column, "x"), report.units, "findings"); }),
        fmt::format("no column '{}'", column)))
        << column;
}

TEST(FindingsFile, GarbledSharesFailNamingTheLineAndColumn) {
  snaq::report::Report report;
  report.units = report_cases::nanoseconds_and_picofarads();
  snaq::report::Finding finding;
  finding.cell = "sg13g2_nand2_1";
  finding.pin = "A";
  finding.when = "default";
  finding.table = "cell_fall";
  finding.devices = "XN0 nmos position 2 gamma 0.2 23.84 mV";
  finding.centre = {0.3294, 0.0648, 600e-12, 640e-12};
  finding.largest = finding.smallest = finding.centre;
  finding.shares = {40.29, true, {{"XN1", true, 12.05, 29.9}, {"XN0", false, 28.11, 69.77}}};
  report.findings = {finding};
  auto text = snaq::report::findings_csv(report);
  auto parse = [&](const std::string& changed) {
    return error_of([&] { snaq::report::parse_findings(changed, report.units, "findings"); });
  };
  EXPECT_EQ(parse(text), "");

  EXPECT_TRUE(contains(parse(replaced(text, "XN1 29.90", "XN1")), "findings line 2 shares_pct: 'XN1' is not a device"));
  EXPECT_TRUE(contains(parse(replaced(text, "XN1 29.90", "XN1 2x.9")), "findings line 2 shares_pct: '2x.9'"));
  EXPECT_TRUE(contains(parse(replaced(text, "XN0 28.1100", "XN0")), "findings line 2 device_ps"));
  EXPECT_TRUE(contains(parse(replaced(text, ",99.67", ",none")), "do not go with their sum"));
  EXPECT_TRUE(contains(parse(replaced(text, ",99.67", ",99.70")), "add up to 99.67 %, not the written sum 99.70"));
  EXPECT_EQ(parse(replaced(text, ",99.67", ",99.68")), "");
  EXPECT_TRUE(contains(parse(replaced(text, ",40.2900,", ",forty,")), "findings line 2: 'forty' is not a number"));

  // Below a tenth of a picosecond the shares and their sum are both none
  report.findings[0].shares = {0.05, false, {{"XN1", true, 0.02, 0}, {"XN0", false, 0.03, 0}}};
  auto small = snaq::report::findings_csv(report);
  EXPECT_TRUE(contains(small, ",0.0500,XN1,XN1 0.0200; XN0 0.0300,none,none\n")) << small;
  auto rows = snaq::report::parse_findings(small, report.units, "findings");
  EXPECT_TRUE(rows[0].shares.empty());
  EXPECT_TRUE(contains(parse(replaced(small, ",none\n", ",0.00\n")), "do not go with their sum"));
}

TEST(TablePoints, WrittenAndReadByTheirColumns) {
  snaq::characterise::Cell cell{"sg13g2_inv_8", {"A"}, "Y", snaq::characterise::Function::parse("!A")};
  snaq::characterise::CellResult result;
  result.cell = cell.name;
  result.corner_state = "slow";
  result.states = snaq::characterise::side_states(cell);
  result.grid.slew = {1e-10};
  result.grid.load = {1e-15};
  snaq::characterise::Point point;
  using snaq::characterise::fall;
  using snaq::characterise::rise;
  point.delay[rise] = 1e-11;
  point.delay[fall] = 2e-11;
  point.slew[rise] = 3e-11;
  point.slew[fall] = 4e-11;
  point.energy[rise] = 5e-15;
  point.energy[fall] = 6e-15;
  point.input_capacitance[rise] = 7e-15;
  point.input_capacitance[fall] = 8e-15;
  result.grid.points = {{{{1e-10, 1e-15}, point}}};
  result.capacitance["A"] = {7e-15, 8e-15, 7e-15, 7e-15, 8e-15, 8e-15};
  result.leakage = {{{{"A", false}}, 1e-9}, {{{"A", true}}, 2e-9}};
  auto json = snaq::characterise::to_json(result);
  EXPECT_EQ(json.at("point_columns").get<std::vector<std::string>>(), point_columns());

  auto back = snaq::characterise::cell_result_from_json(json, cell);
  auto& read = back.grid.points.at(0).at({1e-10, 1e-15});
  EXPECT_DOUBLE_EQ(read.delay[snaq::characterise::fall], 2e-11);
  EXPECT_DOUBLE_EQ(read.input_capacitance[snaq::characterise::rise], 7e-15);

  // Columns in another order are read by name
  auto reordered = json;
  auto& columns = reordered["point_columns"];
  std::swap(columns[2], columns[3]);
  auto& row = reordered["states"][0]["points"][0];
  std::swap(row[2], row[3]);
  auto moved = snaq::characterise::cell_result_from_json(reordered, cell);
  EXPECT_DOUBLE_EQ(moved.grid.points.at(0).at({1e-10, 1e-15}).delay[snaq::characterise::fall], 2e-11);

  auto renamed = json;
  renamed["point_columns"][3] = "delay_falling";
  EXPECT_TRUE(contains(error_of([&] { snaq::characterise::cell_result_from_json(renamed, cell); }),
                       "no column 'delay_fall'"));
  auto missing = json;
  missing["point_columns"].erase(9);
  EXPECT_TRUE(contains(error_of([&] { snaq::characterise::cell_result_from_json(missing, cell); }),
                       "no column 'capacitance_fall'"));
}
