#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <thread>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "spice/pool.h"
#include "spice/session.h"
#include "scratch.h"
#include "text.h"

using snaq::spice::run_pool;

TEST(Pool, EveryJobRunsOnce) {
  Scratch scratch("snaq_pool");
  auto outcomes = run_pool({"a", "b", "c"}, 2, scratch.path() / "runs", [&](size_t job, snaq::spice::Session& session) {
    auto mark = scratch.path() / ("job" + std::to_string(job));
    if (std::filesystem::exists(mark)) throw snaq::Error("ran twice");
    snaq::write_file_atomic(mark, session.folder().filename().string());
  });
  for (auto& outcome : outcomes) EXPECT_TRUE(outcome.ok) << outcome.message;
  for (auto job : {"job0", "job1", "job2"}) {
    auto worker = snaq::read_file(scratch.path() / job);
    EXPECT_TRUE(worker == "worker0" || worker == "worker1") << job << " ran in " << worker;
  }
}

// The first job holds its worker for a second, so the other worker takes the rest
TEST(Pool, AFreeWorkerTakesTheNextJob) {
  Scratch scratch("snaq_pool");
  auto outcomes = run_pool({"long", "b", "c", "d"}, 2, scratch.path() / "runs", [&](size_t job, snaq::spice::Session& session) {
    if (job == 0) std::this_thread::sleep_for(std::chrono::seconds(1));
    snaq::write_file_atomic(scratch.path() / ("job" + std::to_string(job)), session.folder().filename().string());
  });
  for (auto& outcome : outcomes) EXPECT_TRUE(outcome.ok) << outcome.message;
  auto first = snaq::read_file(scratch.path() / "job0");
  for (auto job : {"job1", "job2", "job3"}) EXPECT_NE(snaq::read_file(scratch.path() / job), first) << job;
}

TEST(Pool, AJobThatThrowsFailsAlone) {
  Scratch scratch("snaq_pool");
  auto outcomes = run_pool({"a", "b"}, 1, scratch.path() / "runs", [&](size_t job, snaq::spice::Session&) {
    if (job == 0) throw snaq::Error("no crossing");
  });
  EXPECT_FALSE(outcomes[0].ok);
  EXPECT_EQ(outcomes[0].message, "no crossing");
  EXPECT_TRUE(outcomes[1].ok);
}

TEST(Pool, AWorkerThatDiesFailsItsJobs) {
  Scratch scratch("snaq_pool");
  auto outcomes = run_pool({"a", "b"}, 1, scratch.path() / "runs", [&](size_t, snaq::spice::Session&) { std::abort(); });
  EXPECT_FALSE(outcomes[0].ok);
  EXPECT_FALSE(outcomes[1].ok);
  EXPECT_NE(outcomes[0].message.find("signal"), std::string::npos) << outcomes[0].message;
  EXPECT_NE(outcomes[1].message.find("not run"), std::string::npos) << outcomes[1].message;
}

TEST(Pool, AnNgspiceErrorFailsTheJob) {
  Scratch scratch("snaq_pool");
  auto outcomes = run_pool({"a"}, 1, scratch.path() / "runs", [&](size_t, snaq::spice::Session& session) {
    session.load("garbled deck\nX1 a b nosuchcell\n.end");
    session.command("op");
  });
  EXPECT_FALSE(outcomes[0].ok);
}

TEST(Pool, NoWorkerIsRefused) {
  Scratch scratch("snaq_pool");
  EXPECT_THROW(run_pool({"a"}, 0, scratch.path() / "runs", [](size_t, snaq::spice::Session&) {}), snaq::Error);
}

// A transient one step under the limit runs, and one step over it fails before ngspice
// starts, with both counts in the message
TEST(StepLimit, OneStepUnderRunsAndOneOverFails) {
  using snaq::spice::most_transient_steps;
  double step = 1e-12;
  double under = (most_transient_steps - 1) * step;
  double over = (most_transient_steps + 1) * step;

  Scratch scratch("snaq_steps");
  auto outcomes = run_pool({"under", "over"}, 1, scratch.path() / "runs", [&](size_t job, snaq::spice::Session& session) {
    session.load("step limit\nV1 in 0 PULSE(0 1 0 1n 1n 1 2)\nR1 in out 1k\nC1 out 0 1p\n.end");
    double stop = job == 0 ? under : over;
    session.command(snaq::spice::transient_command(step, stop, step, fmt::format("rc deck to {:.6e} s", stop)));
    auto time = session.vector("time");
    if (time.size() < most_transient_steps - 1) throw snaq::Error(fmt::format("only {} time points", time.size()));
    session.command("destroy all");
  });
  EXPECT_TRUE(outcomes[0].ok) << outcomes[0].message;
  ASSERT_FALSE(outcomes[1].ok);
  auto& message = outcomes[1].message;
  EXPECT_NE(message.find(fmt::format("asks for {:.0f} steps", most_transient_steps + 1)), std::string::npos) << message;
  EXPECT_NE(message.find(fmt::format("over the limit of {:.0f}", most_transient_steps)), std::string::npos) << message;
  EXPECT_NE(message.find("rc deck to"), std::string::npos) << message;
}

TEST(StepLimit, NoStopOrNoStepFails) {
  EXPECT_THROW(snaq::spice::check_steps(1e-9, 0, "no step"), snaq::Error);
  EXPECT_THROW(snaq::spice::check_steps(0, 1e-12, "no stop"), snaq::Error);
  EXPECT_THROW(snaq::spice::check_steps(std::nan(""), 1e-12, "garbled stop"), snaq::Error);
}
