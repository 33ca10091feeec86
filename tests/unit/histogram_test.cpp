#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "formats/columns.h"
#include "formats/files.h"
#include "report/histogram.h"
#include "report/plot.h"
#include "error_text.h"
#include "scratch.h"
#include "text.h"

namespace fs = std::filesystem;
using snaq::report::KitEntry;
using snaq::report::KitFigure;
using snaq::report::TableKind;

namespace {

const fs::path source_root = SNAQ_SOURCE_DIR;
const fs::path samples = source_root / "tests/fixtures/signoff";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

std::string row(const std::string& cell, const std::string& table, const std::string& own, const std::string& kit) {
  return cell + ",A-Y,combinational," + table + ",0 0," + own + "," + kit + "\n";
}

// Delay errors of -1, -0.5, -0.2, 0, 0.25, 0.5 and 1.2 %, four of them on a bin
// edge, and slew errors of -2 and 3 %
const std::string hand_made = header + row("sg13g2_inv_1", "cell_rise", "99", "100") +
                              row("sg13g2_inv_1", "cell_fall", "99.5", "100") +
                              row("sg13g2_inv_1", "cell_rise", "99.8", "100") +
                              row("sg13g2_inv_1", "cell_fall", "100", "100") +
                              row("sg13g2_nand2_1", "cell_rise", "100.25", "100") +
                              row("sg13g2_nand2_1", "cell_fall", "201", "200") +
                              row("sg13g2_nand2_1", "cell_rise", "101.2", "100") +
                              row("sg13g2_inv_1", "rise_transition", "98", "100") +
                              row("sg13g2_nand2_1", "fall_transition", "103", "100");

KitEntry entry(const std::string& cell, double error_percent) {
  KitEntry made;
  made.cell = cell;
  made.table = "cell_rise";
  made.error_percent = error_percent;
  return made;
}

// Entries whose absolute errors have the median `middle`
std::vector<KitEntry> entries_around(double middle) {
  return {entry("sg13g2_inv_1", -middle / 2), entry("sg13g2_inv_1", middle), entry("sg13g2_inv_1", -3 * middle)};
}

std::string report_text(const std::string& figures, const std::string& items) {
  return R"({"figures": {)" + figures + R"(}, "checks": {"reference": {"items": [)" + items + "]}}}";
}

const std::string slow_figure = R"("kit_median_error_slow_plain_pct": 2.5)";
const std::string slow_item = R"({"name": "slow/plain", "text": )"
                              R"("2.5 % (at most 25), the median of 120 entries; sg13g2_inv_1 is furthest, at 4%"})";

}  // namespace

// Signed error

TEST(KitReference, ErrorIsPositiveWhereOursIsAboveTheKit) {
  auto entries = snaq::report::parse_kit_reference(
      header + row("sg13g2_inv_1", "cell_rise", "110", "100") + row("sg13g2_inv_1", "cell_fall", "90", "100") +
          row("sg13g2_inv_1", "rise_transition", "101.5", "70"),
      "reference");
  ASSERT_EQ(entries.size(), 3u);
  EXPECT_DOUBLE_EQ(entries[0].error_percent, 10.0);
  EXPECT_DOUBLE_EQ(entries[1].error_percent, -10.0);

  // 100 * (101.5 - 70) / 70 = 3150 / 70 = 45
  EXPECT_DOUBLE_EQ(entries[2].error_percent, 45.0);
  EXPECT_EQ(entries[0].kind, TableKind::delay);
  EXPECT_EQ(entries[2].kind, TableKind::slew);
  EXPECT_EQ(entries[2].cell, "sg13g2_inv_1");
  EXPECT_EQ(entries[2].table, "rise_transition");
  EXPECT_DOUBLE_EQ(entries[2].own_ps, 101.5);
  EXPECT_DOUBLE_EQ(entries[2].kit_ps, 70.0);
}

// Median

TEST(Median, OddCountTakesTheMiddleAndEvenTheMeanOfTwo) {
  EXPECT_DOUBLE_EQ(snaq::report::median({3, 1, 2}), 2.0);
  EXPECT_DOUBLE_EQ(snaq::report::median({4, 1, 3, 2}), 2.5);
  EXPECT_DOUBLE_EQ(snaq::report::median({-7}), -7.0);
  EXPECT_TRUE(contains(error_of([] { snaq::report::median({}); }), "no values"));
}

// Binning

TEST(KitHistogram, BinsHandMadeEntriesWithEdgesGoingUp) {
  auto entries = snaq::report::parse_kit_reference(hand_made, "hand made");
  ASSERT_EQ(entries.size(), 9u);

  // Errors on an edge come out exact, because 100 * (own - kit) and kit are exact
  EXPECT_EQ(entries[0].error_percent, -1.0);
  EXPECT_EQ(entries[1].error_percent, -0.5);
  EXPECT_EQ(entries[3].error_percent, 0.0);
  EXPECT_EQ(entries[5].error_percent, 0.5);

  auto delay = snaq::report::histogram(entries, TableKind::delay);
  EXPECT_EQ(delay.count, 7u);
  EXPECT_DOUBLE_EQ(delay.median_percent, 0.0);
  struct Expected {
    double low, high;
    size_t count;
  };
  std::vector<Expected> expected = {{-1, -0.5, 1}, {-0.5, 0, 2}, {0, 0.5, 2}, {0.5, 1, 1}, {1, 1.5, 1}};
  ASSERT_EQ(delay.bins.size(), expected.size());
  for (size_t bin = 0; bin < expected.size(); ++bin) {
    EXPECT_DOUBLE_EQ(delay.bins[bin].low, expected[bin].low) << bin;
    EXPECT_DOUBLE_EQ(delay.bins[bin].high, expected[bin].high) << bin;
    EXPECT_EQ(delay.bins[bin].count, expected[bin].count) << bin;
  }

  // -2 and 3 %: ten empty bins between [-2, -1.5) and [3, 3.5)
  auto slew = snaq::report::histogram(entries, TableKind::slew);
  EXPECT_EQ(slew.count, 2u);
  EXPECT_DOUBLE_EQ(slew.median_percent, 0.5);
  ASSERT_EQ(slew.bins.size(), 11u);
  EXPECT_DOUBLE_EQ(slew.bins.front().low, -2.0);
  EXPECT_DOUBLE_EQ(slew.bins.back().low, 3.0);
  EXPECT_DOUBLE_EQ(slew.bins.back().high, 3.5);
  EXPECT_EQ(slew.bins.front().count, 1u);
  EXPECT_EQ(slew.bins.back().count, 1u);
  for (size_t bin = 1; bin + 1 < slew.bins.size(); ++bin) EXPECT_EQ(slew.bins[bin].count, 0u) << bin;
}

TEST(KitHistogram, KindWithoutEntriesFailsNamingIt) {
  auto entries = snaq::report::parse_kit_reference(header + row("sg13g2_inv_1", "cell_rise", "99", "100"), "one");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::histogram(entries, TableKind::slew); }), "no slew entries"));
}

TEST(KitHistogram, PlotDataAndKeys) {
  auto entries = snaq::report::parse_kit_reference(hand_made, "hand made");
  auto delay = snaq::report::histogram(entries, TableKind::delay);
  auto slew = snaq::report::histogram(entries, TableKind::slew);
  auto lines = snaq::split(snaq::report::kit_error_csv({delay, slew}), '\n');
  ASSERT_EQ(lines.size(), 1u + 5 + 11);
  EXPECT_EQ(lines[0], snaq::formats::csv_header(snaq::formats::kit_error_columns()));
  EXPECT_EQ(lines[1], "delay,-1,-0.5,1");
  EXPECT_EQ(lines[2], "delay,-0.5,0,2");
  EXPECT_EQ(lines[3], "delay,0,0.5,2");
  EXPECT_EQ(lines[6], "slew,-2,-1.5,1");
  EXPECT_EQ(lines[16], "slew,3,3.5,1");

  EXPECT_EQ(snaq::report::histogram_key(delay), "delay: median 0.00 %, 7 entries");
  EXPECT_EQ(snaq::report::histogram_key(slew), "slew: median 0.50 %, 2 entries");
  EXPECT_EQ(snaq::report::furthest_text({"sg13g2_inv_8", 6.506}), "sg13g2_inv_8 at 6.51 % median absolute error");

  auto variables =
      snaq::report::kit_error_variables("build/plots/kit_error_slow.csv", "slow", delay, slew, {"sg13g2_inv_1", 1});
  EXPECT_EQ(variables.at("data"), "build/plots/kit_error_slow.csv");
  EXPECT_EQ(variables.at("corner"), "slow");
  EXPECT_EQ(variables.at("delay_key"), "delay: median 0.00 %, 7 entries");
  EXPECT_EQ(variables.at("slew_key"), "slew: median 0.50 %, 2 entries");
  EXPECT_EQ(variables.at("furthest"), "sg13g2_inv_1 at 1 % median absolute error");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::kit_error_variables("it's.csv", "slow", delay, slew, {"x", 1}); }),
                       "single quote"));
  EXPECT_TRUE(contains(error_of([&] { snaq::report::kit_error_variables("a.csv", "slow", slew, delay, {"x", 1}); }),
                       "delay histogram first"));
}

TEST(KitHistogram, GnuplotDrawsBothKinds) {
  Scratch scratch;
  auto entries = snaq::report::parse_kit_reference(hand_made, "hand made");
  auto delay = snaq::report::histogram(entries, TableKind::delay);
  auto slew = snaq::report::histogram(entries, TableKind::slew);
  auto csv = scratch.path() / "kit_error_slow.csv";
  snaq::write_file_atomic(csv, snaq::report::kit_error_csv({delay, slew}));
  auto svg = scratch.path() / "kit_error_slow.svg";
  snaq::report::draw_svg(source_root / "plots/kit_error.gp",
                         snaq::report::kit_error_variables(csv, "slow", delay, slew,
                                                           snaq::report::furthest_cell(entries)),
                         svg, "generated by snaq plots from a hand-made table", scratch.path() / "gnuplot.log");
  auto text = snaq::read_file(svg);
  EXPECT_TRUE(snaq::starts_with(text, "<!-- generated by snaq plots from a hand-made table -->\n"));
  EXPECT_TRUE(contains(text, "delay: median 0.00 %, 7 entries"));
  EXPECT_TRUE(contains(text, "slew: median 0.50 %, 2 entries"));
  EXPECT_TRUE(contains(text, "furthest cell sg13g2_nand2_1"));
}

// Furthest cell

TEST(FurthestCell, LargestMedianOfTheAbsoluteErrorInBothOrders) {
  // inv_1 has the median 2 of 1, 5 and 2; nand2_1 has 3.5
  std::vector<KitEntry> inv_first = {entry("sg13g2_inv_1", 1), entry("sg13g2_inv_1", -5), entry("sg13g2_inv_1", 2),
                                     entry("sg13g2_nand2_1", 3), entry("sg13g2_nand2_1", -4)};
  std::vector<KitEntry> nand_first = {entry("sg13g2_nand2_1", 3), entry("sg13g2_nand2_1", -4), entry("sg13g2_inv_1", 1),
                                      entry("sg13g2_inv_1", -5), entry("sg13g2_inv_1", 2)};
  for (auto* entries : {&inv_first, &nand_first}) {
    auto furthest = snaq::report::furthest_cell(*entries);
    EXPECT_EQ(furthest.cell, "sg13g2_nand2_1");
    EXPECT_DOUBLE_EQ(furthest.median_percent, 3.5);
  }

  // A cell below the kit by 8 % is further than one above it by 5 %
  for (auto entries : {std::vector<KitEntry>{entry("sg13g2_inv_1", -8), entry("sg13g2_buf_1", 5)},
                       std::vector<KitEntry>{entry("sg13g2_buf_1", 5), entry("sg13g2_inv_1", -8)}}) {
    auto furthest = snaq::report::furthest_cell(entries);
    EXPECT_EQ(furthest.cell, "sg13g2_inv_1");
    EXPECT_DOUBLE_EQ(furthest.median_percent, 8.0);
  }
}

// Check against sign-off

TEST(HistogramCheck, CountMustEqualSignoffs) {
  auto entries = entries_around(2.0);
  for (size_t count : {2u, 3u, 4u}) {
    auto comparisons = snaq::report::histogram_check(entries, {"slow", 2.0, count});
    ASSERT_EQ(comparisons.size(), 2u);
    EXPECT_EQ(comparisons[0].key, "histogram:slow/count");
    EXPECT_DOUBLE_EQ(comparisons[0].value, 3.0);
    EXPECT_DOUBLE_EQ(comparisons[0].reference, static_cast<double>(count));
    EXPECT_EQ(comparisons[0].pass, count == 3u) << count;
    EXPECT_TRUE(comparisons[1].pass);
  }
}

TEST(HistogramCheck, MedianWithinATenthOfAPercentOfSignoffsOnBothSides) {
  // Sign-off's figure is 2 %, so the bound is 0.002 % either way
  for (auto [ours, pass] : std::vector<std::pair<double, bool>>{
           {2.0, true}, {2.0019, true}, {2.0021, false}, {1.9981, true}, {1.9979, false}}) {
    auto comparisons = snaq::report::histogram_check(entries_around(ours), {"typ", 2.0, 3});
    EXPECT_EQ(comparisons[1].key, "histogram:typ/median");
    EXPECT_DOUBLE_EQ(comparisons[1].value, ours);
    EXPECT_DOUBLE_EQ(comparisons[1].reference, 2.0);
    EXPECT_EQ(comparisons[1].pass, pass) << ours;
    EXPECT_TRUE(comparisons[0].pass);
  }
}

TEST(HistogramCheck, NoEntriesFailsBoth) {
  auto comparisons = snaq::report::histogram_check({}, {"slow", 2.0, 3});
  EXPECT_FALSE(comparisons[0].pass);
  EXPECT_FALSE(comparisons[1].pass);
}

// Refused inputs

TEST(KitReference, MissingFileFailsNamingIt) {
  Scratch scratch;
  auto path = scratch.path() / "models/reference.slow.csv";
  EXPECT_TRUE(contains(error_of([&] { snaq::report::read_kit_reference(path); }), path.string() + " is missing"));
}

TEST(KitReference, GarbledLineFailsNamingItsLine) {
  auto short_row = header + row("sg13g2_inv_1", "cell_rise", "99", "100") + "sg13g2_inv_1,A-Y,cell_fall,0 0,99,100\n";
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference(short_row, "reference.slow.csv"); }),
                       "reference.slow.csv line 3: 6 fields, not 7"));
  auto word = header + row("sg13g2_inv_1", "cell_rise", "99", "100") + row("sg13g2_inv_1", "cell_fall", "99", "n/a");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference(word, "reference.slow.csv"); }),
                       "reference.slow.csv line 3: 'n/a' is not a number"));
  auto table = header + row("sg13g2_inv_1", "rise_constraint", "99", "100");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference(table, "reference.slow.csv"); }),
                       "reference.slow.csv line 2: table 'rise_constraint' is neither a delay nor a slew table"));
  auto no_cell = header + row("", "cell_rise", "99", "100");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference(no_cell, "reference.slow.csv"); }),
                       "reference.slow.csv line 2: no cell"));
}

TEST(KitReference, KitValueThatIsNotPositiveFailsNamingItsLine) {
  for (auto kit : {"0", "-12.5"}) {
    auto text = header + row("sg13g2_inv_1", "cell_rise", "99", "100") + row("sg13g2_inv_1", "cell_fall", "99", kit);
    EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference(text, "reference.slow.csv"); }),
                         std::string("reference.slow.csv line 3: kit value ") + kit + " ps is not positive"))
        << kit;
  }
}

TEST(KitReference, HeaderOnlyOrNothingFails) {
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference(header, "reference.slow.csv"); }),
                       "reference.slow.csv: no rows"));
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference("", "reference.slow.csv"); }),
                       "reference.slow.csv: no header line"));
}

TEST(KitReference, RenamedColumnFailsNamingIt) {
  auto text = "cell,arc,timing_type,table,index,own_ps,kit\n" + row("sg13g2_inv_1", "cell_rise", "99", "100");
  EXPECT_TRUE(contains(error_of([&] { snaq::report::parse_kit_reference(text, "reference.slow.csv"); }),
                       "reference.slow.csv: no column 'kit_ps'"));
}

TEST(KitFigure, CornerThatSignoffDidNotCompareFailsNamingIt) {
  auto message = error_of([] { snaq::report::read_kit_figure(samples / "report.json", "slow_hot10y"); });
  EXPECT_TRUE(contains(message, "sign-off did not compare corner slow_hot10y"));
  EXPECT_TRUE(contains(message, "no figure kit_median_error_slow_hot10y_plain_pct"));
  EXPECT_TRUE(contains(message, "hot10y: aged 10 years at 125 C"));
  auto fast = error_of([] { snaq::report::parse_kit_figure(report_text(slow_figure, slow_item), "fast", "r"); });
  EXPECT_TRUE(contains(fast, "r: sign-off did not compare corner fast with the kit"));
  EXPECT_TRUE(contains(fast, "(no figure kit_median_error_fast_plain_pct)"));
}

TEST(KitFigure, GarbledReportFailsNamingWhatIsMissing) {
  auto message_of = [](const std::string& json) {
    return error_of([&] { snaq::report::parse_kit_figure(json, "slow", "report.json"); });
  };
  EXPECT_TRUE(contains(message_of(R"({"figures": {)"), "report.json: not JSON"));
  EXPECT_TRUE(contains(message_of(R"({"verdict": "PASS"})"), "report.json: no object 'figures'"));
  EXPECT_TRUE(contains(message_of(report_text(R"("kit_median_error_slow_plain_pct": "2.5")", slow_item)),
                       "report.json: figure kit_median_error_slow_plain_pct is not a number"));
  EXPECT_TRUE(contains(message_of(R"({"figures": {)" + slow_figure + "}}"),
                       "report.json: no list checks.reference.items"));
  auto typ_only = R"({"name": "typ/plain", "text": "the median of 5 entries"})";
  EXPECT_TRUE(contains(message_of(report_text(slow_figure, typ_only)),
                       "report.json: no item 'slow/plain' in checks.reference.items"));
  EXPECT_TRUE(contains(message_of(report_text(slow_figure, R"({"name": "slow/plain"})")),
                       "report.json: item 'slow/plain' has no text"));
  auto no_count = R"json({"name": "slow/plain", "text": "2.5 % (at most 25)"})json";
  EXPECT_TRUE(contains(message_of(report_text(slow_figure, no_count)),
                       "report.json: item 'slow/plain' gives no count of entries"));
  EXPECT_TRUE(contains(error_of([] { snaq::report::read_kit_figure("/nonexistent/report.json", "slow"); }),
                       "/nonexistent/report.json is missing"));
}

TEST(KitFigure, MedianAndCountOfOneCornerAmongOthers) {
  auto figure = snaq::report::parse_kit_figure(
      report_text(slow_figure + R"(, "kit_median_error_typ_plain_pct": 3.25)",
                  slow_item + R"(, {"name": "typ/plain", "text": "3.25 % (at most 25), the median of 77 entries"})"),
      "typ", "report.json");
  EXPECT_EQ(figure.corner, "typ");
  EXPECT_DOUBLE_EQ(figure.median_percent, 3.25);
  EXPECT_EQ(figure.count, 77u);
}

// A real sign-off run

TEST(KitSample, CutDownSlowRunByHand) {
  // The report is sign-off's own from a CI run, cut down to the figures and the
  // reference check, and states the full run's figures
  auto figure = snaq::report::read_kit_figure(samples / "report.json", "slow");
  EXPECT_DOUBLE_EQ(figure.median_percent, 2.494635909580574);
  EXPECT_EQ(figure.count, 16752u);

  // 28 rows of the same run's CSV: three index points of each table of inv_8 and
  // buf_1, and the first point of a22oi_1's A1-Y. The absolute errors sort with
  // buf_1's cell_rise at 0 0 (7.753547 %) and inv_8's cell_rise at 8 11 (8.954262 %)
  // at 14th and 15th, so the median is 8.353905 %.
  auto entries = snaq::report::read_kit_reference(samples / "reference.slow.csv");
  ASSERT_EQ(entries.size(), 28u);
  auto comparisons = snaq::report::histogram_check(entries, {"slow", 8.353905, 28});
  EXPECT_NEAR(comparisons[1].value, 8.3539046, 1e-6);
  EXPECT_TRUE(comparisons[0].pass);
  EXPECT_TRUE(comparisons[1].pass);

  // Against the full run's figures both fail
  auto against_run = snaq::report::histogram_check(entries, figure);
  EXPECT_FALSE(against_run[0].pass);
  EXPECT_FALSE(against_run[1].pass);

  // 14 delay entries with the signed median between buf_1's cell_rise at 3 4
  // (-2.997965 %) and its cell_fall at 3 4 (-2.707617 %), and 14 slew entries
  // between buf_1's fall and rise_transition at 0 0 (-4.271559 and -4.238722 %)
  auto delay = snaq::report::histogram(entries, TableKind::delay);
  EXPECT_EQ(delay.count, 14u);
  EXPECT_NEAR(delay.median_percent, -2.8527908, 1e-6);
  EXPECT_DOUBLE_EQ(delay.bins.front().low, -19.0);
  EXPECT_DOUBLE_EQ(delay.bins.back().low, 23.0);
  auto slew = snaq::report::histogram(entries, TableKind::slew);
  EXPECT_EQ(slew.count, 14u);
  EXPECT_NEAR(slew.median_percent, -4.2551409, 1e-6);
  EXPECT_DOUBLE_EQ(slew.bins.front().low, -32.0);
  EXPECT_DOUBLE_EQ(slew.bins.back().low, 45.0);

  // a22oi_1's four errors of 13.98, 23.20, 31.80 and 45.28 % give the median 27.50 %
  auto furthest = snaq::report::furthest_cell(entries);
  EXPECT_EQ(furthest.cell, "sg13g2_a22oi_1");
  EXPECT_NEAR(furthest.median_percent, 27.503205, 1e-6);
}
