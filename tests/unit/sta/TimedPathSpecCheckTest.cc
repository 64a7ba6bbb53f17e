#include "sta/TimedPathSpecCheck.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <unistd.h>
#include <nlohmann/json.hpp>

#include "check/Spec.h"
#include "liberty/LibertyIO.h"
#include "sta/ChainDesign.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using namespace wulk::sta;

const std::string kCases = std::string(WULK_TESTS_DIR) + "/cases/sta/";

TimedPathSetup setup() {
  auto keys = wulk::Spec::load(kCases + "timed_path_spec.json");
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  return TimedPathSetup::fromSpec(keys, spec);
}

// A run folder as TimedPath writes it, without running any tool.
std::string writeRun(const std::string &name, const TimedPathSetup &s) {
  auto dir =
      (std::filesystem::temp_directory_path() / ("wulk_spec_check_" + name + "_" + std::to_string(getpid()))).string();
  std::filesystem::remove_all(dir);
  auto lib = wulk::liberty::readLibertyFile(kCases + "wulk_sta_test.lib");
  auto d = ChainDesign::build(s, lib);
  wulk::writeFile(dir + "/chain.v", d.verilog());
  wulk::writeFile(dir + "/chain.spef", d.spef());
  wulk::writeFile(dir + "/chain.sdc", d.sdc());
  wulk::writeFile(dir + "/timed_path_used.json", nlohmann::json{{"limit_pct", s.limit_pct}}.dump());
  return dir;
}

void replaceIn(const std::string &path, const std::string &from, const std::string &to) {
  std::string t = wulk::readFile(path);
  auto at = t.find(from);
  ASSERT_NE(at, std::string::npos) << from << " not in " << path;
  t.replace(at, from.size(), to);
  wulk::writeFile(path, t);
}

std::string joined(const std::vector<std::string> &v) {
  std::string s;
  for (const auto &l : v) s += l + "\n";
  return s;
}

TEST(TimedPathSpecCheck, FilesWrittenFromTheSpecAgree) {
  auto s = setup();
  auto diffs = TimedPathSpecCheck::differences(s, writeRun("agree", s));
  EXPECT_TRUE(diffs.empty()) << joined(diffs);
}

TEST(TimedPathSpecCheck, EachChangedValueIsFound) {
  auto s = setup();
  struct Case {
    const char *file, *from, *to, *expect;
  } cases[] = {
      {"chain.sdc", "set_load 0.01", "set_load 0.011", "timed_path.output_load_pf: file 0.011, specification 0.01"},
      {"chain.sdc", "set_input_transition 0.1", "set_input_transition 0.09", "timed_path.input_transition_ns"},
      {"chain.sdc", "-period 10", "-period 9", "timed_path.clock_period_ns"},
      {"chain.sdc", "set_timing_derate -late 1", "set_timing_derate -late 1.05", "timed_path.derate"},
      {"chain.sdc", "set_timing_derate -early 1\n", "set_timing_derate -early 1\nset_max_delay 1 -to out\n",
       "command 'set_max_delay' is not one the specification sets"},
      {"chain.sdc", "set_output_delay 0 -clock vclk [get_ports out]\n", "", "'set_output_delay' appears 0 times"},
      {"chain.spef", "1 u1:X *1:1 333.333333333", "1 u1:X *1:1 343.333333333", "total *RES"},
      {"chain.spef", "*C_UNIT 1 PF", "*C_UNIT 1 FF", "*C_UNIT is '1 FF'"},
      {"chain.spef", "2 *1:1 0.00333333333333", "2 *1:1 0.00433333333333", "total *CAP"},
      {"chain.v", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u2", "sky130_fd_sc_hd__lpflow_clkbufkapwr_1 u2",
       "specification timed_path.cells"},
      {"timed_path_used.json", "10", "12", "limit_pct 12, specification limits.timed_path_pct 10"},
  };
  for (const auto &c : cases) {
    std::string dir = writeRun("changed", s);
    replaceIn(dir + "/" + c.file, c.from, c.to);
    auto diffs = TimedPathSpecCheck::differences(s, dir);
    EXPECT_NE(joined(diffs).find(c.expect), std::string::npos)
        << c.file << ": '" << c.from << "' -> '" << c.to << "' gave:\n" << joined(diffs);
  }
}

TEST(TimedPathSpecCheck, MissingFileIsADifference) {
  auto s = setup();
  std::string dir = writeRun("missing", s);
  std::filesystem::remove(dir + "/chain.sdc");
  auto diffs = TimedPathSpecCheck::differences(s, dir);
  ASSERT_EQ(diffs.size(), 1u);
  EXPECT_EQ(diffs[0], "file missing: " + dir + "/chain.sdc");
}

TEST(TimedPathSpecCheck, ASpecValueChangedIsFoundToo) {
  auto s = setup();
  std::string dir = writeRun("spec_changed", s);
  s.wire_res_ohm *= 1.01;
  EXPECT_FALSE(TimedPathSpecCheck::differences(s, dir).empty());
}

TEST(TimedPathSetup, RefusesShortChainsAndMissingKeys) {
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  auto keys = wulk::Spec::load(kCases + "timed_path_spec.json");
  EXPECT_NO_THROW(TimedPathSetup::fromSpec(keys, spec));
  auto dir = (std::filesystem::temp_directory_path() / ("wulk_setup_test_" + std::to_string(getpid()))).string();
  auto j = keys.json();
  j["timed_path"]["cells"] = {"a", "b", "c"};
  wulk::writeFile(dir + "/short.json", j.dump());
  EXPECT_THROW(TimedPathSetup::fromSpec(wulk::Spec::load(dir + "/short.json"), spec), wulk::Error);
  j = keys.json();
  j["timed_path"].erase("wire_res_ohm");
  wulk::writeFile(dir + "/nokey.json", j.dump());
  try {
    TimedPathSetup::fromSpec(wulk::Spec::load(dir + "/nokey.json"), spec);
    FAIL();
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("timed_path.wire_res_ohm"), std::string::npos) << e.what();
  }
}

}  // namespace
