#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "checks/pending.h"
#include "text.h"

using snaq::checks::accuracy_rows;
using snaq::checks::AccuracyRow;

namespace {

const std::filesystem::path source_root = SNAQ_SOURCE_DIR;

std::vector<AccuracyRow> rows_of_case(const std::string& name) {
  auto path = source_root / "tests/cases/pending" / name;
  return accuracy_rows(snaq::read_file(path), path.string());
}

std::vector<std::string> keys(const std::vector<AccuracyRow>& rows) {
  std::vector<std::string> found;
  for (auto& row : rows) found.push_back(row.key);
  return found;
}

std::vector<std::string> keys_of_case(const std::string& name) { return keys(rows_of_case(name)); }

std::string failure_of_case(const std::string& name) {
  try {
    rows_of_case(name);
  } catch (const snaq::Error& error) {
    return error.what();
  }
  return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

using Keys = std::vector<std::string>;

}  // namespace

// Accuracy rows
TEST(PendingRefused, KitMedian) {
  auto rows = rows_of_case("kit_median.txt");
  ASSERT_EQ(keys(rows), Keys{"ci:reference:slow"});
  EXPECT_EQ(rows[0].line, 2);
  EXPECT_EQ(rows[0].check, "the kit median");
}

TEST(PendingRefused, TimedPaths) { EXPECT_EQ(keys_of_case("timed_paths.txt"), Keys{"own:timed_paths"}); }

TEST(PendingRefused, DeratePlayback) { EXPECT_EQ(keys_of_case("derate_playback.txt"), Keys{"own:derate_playback"}); }

TEST(PendingRefused, PathItem) { EXPECT_EQ(keys_of_case("path_item.txt"), Keys{"paths:slow:carry:rise"}); }

TEST(PendingRefused, PlaybackItemOfCheck) {
  EXPECT_EQ(keys_of_case("playback_item.txt"), Keys{"check:slow_hot10y:playback:sg13g2_inv_8/A/rise/3/3"});
}

TEST(PendingRefused, SignoffCheckWhateverTheName) {
  auto text =
      "*:arcs:sg13g2_inv_8        off the grid\n"
      "release:reference:typ      median over 10 %\n"
      "ci:arcs                    off the grid\n"
      "check:slow:paths:carry     over the path delay\n";
  EXPECT_EQ(keys(accuracy_rows(text, "rows")),
            (Keys{"*:arcs:sg13g2_inv_8", "release:reference:typ", "ci:arcs", "check:slow:paths:carry"}));
}

// Allowed rows
TEST(PendingAllowed, AbsentCell) { EXPECT_TRUE(rows_of_case("absent_cell.txt").empty()); }

TEST(PendingAllowed, OwnRowsOfOtherKinds) { EXPECT_TRUE(rows_of_case("absent_parts.txt").empty()); }

TEST(PendingAllowed, NearAccuracyKeys) {
  auto text =
      "ci:liberty:sg13g2_inv_8/slow/present   left out\n"
      "ci:logic                               tool: a reason\n"
      "own:derate_bound                       not built yet\n"
      "own:timed_paths_report                 not built yet\n"
      "check:slow:energy:sg13g2_inv_8/fall    near zero\n"
      "check:playback                         not built yet\n";
  EXPECT_EQ(keys(accuracy_rows(text, "rows")), Keys{});
}

TEST(PendingAllowed, BlankAndEmptyText) {
  EXPECT_TRUE(accuracy_rows("", "empty").empty());
  EXPECT_TRUE(accuracy_rows("\n  \n\t\n", "blank").empty());
}

// Garbled lines
TEST(PendingGarbled, KeyWithoutReason) {
  auto message = failure_of_case("no_reason.txt");
  EXPECT_TRUE(contains(message, "no_reason.txt:2")) << message;
  EXPECT_TRUE(contains(message, "output:sdf")) << message;
}

TEST(PendingGarbled, LineThatIsNoKey) {
  auto message = failure_of_case("no_key.txt");
  EXPECT_TRUE(contains(message, "no_key.txt:2")) << message;
}

TEST(PendingGarbled, EmptyField) {
  auto message = failure_of_case("empty_field.txt");
  EXPECT_TRUE(contains(message, "empty_field.txt:1")) << message;
  EXPECT_THROW(accuracy_rows(":ci   a reason\n", "rows"), snaq::Error);
  EXPECT_THROW(accuracy_rows("ci::reference   a reason\n", "rows"), snaq::Error);
}

TEST(PendingGarbled, OneFieldIsTooFew) {
  EXPECT_THROW(accuracy_rows("reference   a reason\n", "rows"), snaq::Error);
  EXPECT_NO_THROW(accuracy_rows("ci:logic   a reason\n", "rows"));
}

TEST(PendingGarbled, MissingFile) { EXPECT_THROW(rows_of_case("absent.txt"), snaq::Error); }

// The project's own list parses; whether it is clean is for snaq pending to say
TEST(PendingCommitted, Parses) {
  auto path = source_root / "signoff/pending";
  EXPECT_NO_THROW(accuracy_rows(snaq::read_file(path), path.string()));
}
