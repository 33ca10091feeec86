#include <sys/wait.h>

#include <cstdlib>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "text.h"
#include "verbs/verbs.h"
#include "error_text.h"
#include "scratch.h"

using snaq::verbs::parse_options;

namespace {

struct Run {
  int status = -1;
  std::string out, err;
};

// The snaq command with `arguments`, its exit status and what it printed
Run run_snaq(const std::string& arguments) {
  Scratch scratch("snaq_verbs");
  auto out = scratch.path() / "out", err = scratch.path() / "err";
  auto command = std::string(SNAQ_BINARY) + " " + arguments + " > " + out.string() + " 2> " + err.string();
  int status = std::system(command.c_str());
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, snaq::read_file(out), snaq::read_file(err)};
}

snaq::verbs::Options parse(std::vector<std::string> arguments) {
  std::vector<char*> argv;
  for (auto& argument : arguments) argv.push_back(argument.data());
  return parse_options(static_cast<int>(argv.size()), argv.data());
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(Help, HelpAndVerbHelpPrintTheUsageAndPass) {
  for (auto arguments : {"help", "--help", "characterise --help", "check --corner slow --help", "pending --help"}) {
    auto run = run_snaq(arguments);
    EXPECT_EQ(run.status, 0) << arguments;
    EXPECT_EQ(run.out.rfind("usage: snaq", 0), 0u) << arguments << ": " << run.out;
    EXPECT_TRUE(run.err.empty()) << arguments << ": " << run.err;
  }
}

TEST(Help, UnknownVerbIsNamedAndFails) {
  for (auto arguments : {"frobnicate", "frobnicate --help", "frobnicate --corner slow"}) {
    auto run = run_snaq(arguments);
    EXPECT_EQ(run.status, 1) << arguments;
    EXPECT_TRUE(contains(run.err, "unknown verb 'frobnicate'")) << arguments << ": " << run.err;
  }
  auto bare = run_snaq("");
  EXPECT_EQ(bare.status, 1);
  EXPECT_TRUE(contains(bare.err, "usage: snaq"));
}

TEST(Options, VerbCornerAndFlags) {
  auto options = parse({"snaq", "characterise", "--corner", "slow", "--profile", "profiles/hot10y.toml", "--cells",
                        "sg13g2_inv_8,sg13g2_buf_1", "--jobs", "3"});
  EXPECT_EQ(options.verb, "characterise");
  EXPECT_EQ(options.corner, "slow");
  EXPECT_EQ(options.profile->string(), "profiles/hot10y.toml");
  EXPECT_EQ(options.cells, (std::vector<std::string>{"sg13g2_inv_8", "sg13g2_buf_1"}));
  EXPECT_EQ(options.jobs, 3);
  EXPECT_FALSE(options.help);
  EXPECT_TRUE(parse({"snaq", "age", "--help"}).help);
}

TEST(Options, MissingCornerUnknownFlagAndFlagWithoutValueFail) {
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "characterise"}); }), "--corner is required"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "characterise", "--corner", "slow", "--speed", "2"}); }),
                       "unknown option --speed"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "characterise", "--corner"}); }), "--corner needs a value"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "pending", "--corner", "slow"}); }), "takes no options"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "reports"}); }), "needs the reports"));
  for (auto jobs : {"0", "two", "2x", "-1", ""})
    EXPECT_TRUE(contains(error_of([&] { parse({"snaq", "check", "--corner", "slow", "--jobs", jobs}); }),
                         "--jobs takes a whole number")) << jobs;
}

// An XML comment may not hold two dashes in a row
TEST(Options, CommandInWordsHasNoDoubleDash) {
  auto options = parse({"snaq", "plots", "--corner", "slow", "--profile", "profiles/hot10y.toml", "--cells",
                        "sg13g2_inv_8,sg13g2_buf_1", "--reports", "reports/release"});
  EXPECT_EQ(snaq::verbs::command_words("plots", options),
            "snaq plots with corner slow, profile profiles/hot10y.toml, cells sg13g2_inv_8,sg13g2_buf_1, "
            "reports in reports/release");
  EXPECT_EQ(snaq::verbs::command_words("plots", parse({"snaq", "plots", "--corner", "typ", "--signoff", "corners"})),
            "snaq plots with corner typ, sign-off run corners");
}

TEST(Options, StudyNameAndItsOwnOptions) {
  auto reference = parse({"snaq", "study", "reference", "--jobs", "3"});
  EXPECT_EQ(reference.study, "reference");
  EXPECT_EQ(reference.jobs, 3);
  EXPECT_EQ(snaq::verbs::command_line("study", reference), "snaq study reference");
  auto stack = parse({"snaq", "study", "stack_aware", "--corner", "slow", "--profile", "profiles/hot10y.toml"});
  EXPECT_EQ(snaq::verbs::command_line("study", stack),
            "snaq study stack_aware --corner slow --profile profiles/hot10y.toml");

  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "study"}); }), "needs the study's name"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "study", "--corner", "typ"}); }), "needs the study's name"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "study", "frequency"}); }), "unknown study 'frequency'"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "study", "reference", "--corner", "typ"}); }),
                       "takes its corner, stress and cells from its settings"));
  EXPECT_TRUE(contains(error_of([] { parse({"snaq", "study", "stack_aware", "--profile", "p.toml"}); }),
                       "--corner is required"));
}
