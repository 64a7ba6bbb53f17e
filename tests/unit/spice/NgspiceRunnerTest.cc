#include <gtest/gtest.h>
#include <sys/stat.h>

#include <string>

#include "spice/DeckTemplate.h"
#include "spice/NgspiceRunner.h"
#include "spice/RunStats.h"
#include "spice/Waveforms.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

std::string cases() { return std::string(WULK_TESTS_DIR) + "/cases/spice/"; }

// One folder per test and deck: CTest runs the tests of this file as parallel processes, and two
// tests that ran the same deck in one folder would remove each other's output files.
std::string runDir(const std::string &name) {
  return ::testing::TempDir() + "/ngspice_runner_" +
         ::testing::UnitTest::GetInstance()->current_test_info()->name() + "_" + name;
}

// Runs a case deck; returns the error message, or "" when the run passed.
std::string runCase(const std::string &deck, const std::vector<std::string> &outputs, std::size_t min_lines = 2,
                    const std::string &program = "ngspice") {
  wulk::spice::NgspiceRunner r(program, runDir(deck));
  try {
    r.run(deck, wulk::readFile(cases() + deck), outputs, min_lines);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

bool contains(const std::string &s, const std::string &part) { return s.find(part) != std::string::npos; }

TEST(NgspiceRunner, GoodDeckRunsAndCounts) {
  auto before = wulk::spice::RunStats::current();
  wulk::spice::NgspiceRunner r("ngspice", runDir("ok"));
  wulk::writeFile(r.runDir() + "/ok.cir", wulk::readFile(cases() + "ok.cir"));
  auto run = r.run("ok.sp", wulk::readFile(cases() + "ok.sp"), {"ok.txt"});
  auto w = wulk::spice::Waveforms::readWrdata(r.runDir() + "/ok.txt");
  // ngspice's branch current flows from + through the source: a source feeding 1.8 V / 3k reads -0.6 mA.
  EXPECT_NEAR(w.column("i(v1)").front(), -0.6e-3, 1e-12);
  EXPECT_NEAR(w.column("v(b)").front(), 1.2, 1e-9);
  auto after = wulk::spice::RunStats::current();
  EXPECT_EQ(after.runs, before.runs + 1);
  EXPECT_GE(after.cpu_s, before.cpu_s);
  EXPECT_TRUE(contains(wulk::readFile(run.log_path), "ngspice"));
}

TEST(NgspiceRunner, SingularMatrixIsAnErrorThoughNgspiceExitsZero) {
  auto m = runCase("singular.sp", {});
  EXPECT_TRUE(contains(m, "singular.sp (log ")) << m;
  EXPECT_TRUE(contains(m, "singular matrix")) << m;
}

TEST(NgspiceRunner, ErrorLineIsAnError) {
  auto m = runCase("unknown_subckt.sp", {});
  EXPECT_TRUE(contains(m, "unknown subckt")) << m;
  EXPECT_TRUE(contains(m, "ngspice reported, log line")) << m;
}

TEST(NgspiceRunner, NonZeroExitIsAnErrorAndCountsAsFailed) {
  auto before = wulk::spice::RunStats::current();
  auto m = runCase("exit3.sp", {});
  auto after = wulk::spice::RunStats::current();
  EXPECT_EQ(after.runs, before.runs + 1);
  EXPECT_EQ(after.failed, before.failed + 1);
  EXPECT_TRUE(contains(m, "ngspice exit 3")) << m;
}

TEST(NgspiceRunner, InfInOutputIsAnError) {
  auto m = runCase("inf_output.sp", {"inf.txt"}, 1);
  EXPECT_TRUE(contains(m, "inf.txt, line 1: not a finite number '-inf'")) << m;
}

TEST(NgspiceRunner, MissingOrShortOutputIsAnError) {
  auto m = runCase("no_output.sp", {"never.txt"});
  EXPECT_TRUE(contains(m, "never.txt was not written")) << m;
  auto s = runCase("inf_output.sp", {"inf.txt"}, 5);
  EXPECT_TRUE(contains(s, "inf.txt is short (2 lines, expected at least 5)")) << s;
}

TEST(NgspiceRunner, DeckWithoutOneThreadIsRefused) {
  auto m = runCase("no_threads.sp", {});
  EXPECT_TRUE(contains(m, "does not set num_threads=1")) << m;
}

TEST(NgspiceRunner, CrashBySignalIsAnError) {
  std::string fake = ::testing::TempDir() + "/fake_ngspice_crash.sh";
  wulk::writeFile(fake, "#!/bin/sh\necho starting\nkill -SEGV $$\n");
  chmod(fake.c_str(), 0755);
  auto m = runCase("ok.sp", {}, 2, fake);
  EXPECT_TRUE(contains(m, "killed by signal 11")) << m;
}

TEST(NgspiceRunner, MissingProgramIsAnError) {
  EXPECT_THROW(wulk::spice::NgspiceRunner("no_such_ngspice_program", runDir("missing")), wulk::Error);
}

TEST(NgspiceRunner, LogPatternsAreErrors) {
  for (const char *line : {"doAnalyses: TRAN:  Timestep too small; time = 1e-10", "Warning: singular matrix:  check node c",
                           "Note: no convergence in dc", "Warning: Dynamic gmin stepping failed",
                           "Warning: source stepping failed", "Error: measure t_out failed", "xyz error: bad"}) {
    std::string log = "Circuit: x\n" + std::string(line) + "\n";
    try {
      wulk::spice::NgspiceRunner::checkLog(log, "deck d (log l)");
      FAIL() << "not caught: " << line;
    } catch (const wulk::Error &e) {
      EXPECT_EQ(std::string(e.what()), "deck d (log l): ngspice reported, log line 2: " + std::string(line));
    }
  }
  EXPECT_NO_THROW(wulk::spice::NgspiceRunner::checkLog(
      "Note: Compatibility modes selected: hs a\noption SCALE: Scale is set to 1e-06\nngspice-45 done\n", "d"));
}

}  // namespace

namespace {

// The deck runs scripts/ngspice_cpu.sh after `source`: the run carries the CPU ngspice had used by
// then and the totals count it; a deck that does not run it carries -1.
TEST(NgspiceRunner, LoadTimeOfADeckThatAsksForIt) {
  auto before = wulk::spice::RunStats::current();
  wulk::spice::NgspiceRunner r("ngspice", runDir("ok_load_time"));
  wulk::writeFile(r.runDir() + "/ok.cir", wulk::readFile(cases() + "ok.cir"));
  auto run = r.run("ok_load_time.sp", wulk::spice::DeckTemplate::load(cases() + "ok_load_time.sp").fill({}), {"ok.txt"});
  EXPECT_GE(run.load_cpu_s, 0.0);
  EXPECT_LE(run.load_cpu_s, run.cpu_s + 0.01);
  auto after = wulk::spice::RunStats::current();
  EXPECT_EQ(after.runs_with_load, before.runs_with_load + 1);
  wulk::spice::NgspiceRunner plain("ngspice", runDir("ok"));
  wulk::writeFile(plain.runDir() + "/ok.cir", wulk::readFile(cases() + "ok.cir"));
  EXPECT_LT(plain.run("ok.sp", wulk::readFile(cases() + "ok.sp"), {"ok.txt"}).load_cpu_s, 0.0);
}

TEST(NgspiceRunner, CpuReadingIsParsedAndAGarbledOneIsAnError) {
  using wulk::spice::NgspiceRunner;
  EXPECT_DOUBLE_EQ(NgspiceRunner::loadCpu("x\nngspice cpu ticks: 25 per second: 100\n", "deck"), 0.25);
  // The last reading counts.
  EXPECT_DOUBLE_EQ(NgspiceRunner::loadCpu("ngspice cpu ticks: 2 per second: 100\nngspice cpu ticks: 7 per second: 100\n",
                                          "deck"),
                   0.07);
  EXPECT_DOUBLE_EQ(NgspiceRunner::loadCpu("no reading here\n", "deck"), -1.0);
  for (const char *bad : {"ngspice cpu ticks: no ngspice process above 12", "ngspice cpu ticks: 5 per second: 0",
                          "ngspice cpu ticks: -5 per second: 100", "ngspice cpu ticks: 5 per second: 100 more"}) {
    try {
      NgspiceRunner::loadCpu(std::string("a\n") + bad + "\n", "deck d");
      FAIL() << bad;
    } catch (const wulk::Error &e) {
      EXPECT_EQ(std::string(e.what()), std::string("deck d, log line 2: '") + bad + "' is not ngspice's CPU reading");
    }
  }
}

}  // namespace
