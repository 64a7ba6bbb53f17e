#include "sta/TimedPathSpecCheck.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <map>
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
std::string writeRun(const std::string &name, const TimedPathSetup &s, const std::string &liberty = "wulk_sta_test.lib") {
  auto dir =
      (std::filesystem::temp_directory_path() / ("wulk_spec_check_" + name + "_" + std::to_string(getpid()))).string();
  std::filesystem::remove_all(dir);
  auto lib = wulk::liberty::readLibertyFile(kCases + liberty);
  auto d = ChainDesign::build(s, lib);
  wulk::writeFile(dir + "/chain.v", d.verilog());
  wulk::writeFile(dir + "/chain.spef", d.spef());
  wulk::writeFile(dir + "/chain.sdc", d.sdc());
  wulk::writeFile(dir + "/timed_path_used.json", nlohmann::json{{"path", s.key}, {"limit_pct", s.limit_pct}}.dump());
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

TimedPathSetup isolation() {
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  return TimedPathSetup::fromSpec(spec, spec, "timed_path_isolation");
}

std::string isolationRun(const std::string &name) {
  return writeRun(name, isolation(), "wulk_sta_test_iso.lib");
}

TEST(TimedPathSpecCheck, IsolationPathFilesAgreeWithTheSpecification) {
  auto diffs = TimedPathSpecCheck::differences(isolation(), isolationRun("iso_agree"));
  EXPECT_TRUE(diffs.empty()) << joined(diffs);
}

// Each change to the case analysis, the side inputs or the path pins of the files is found, named
// with the stage and the key.
TEST(TimedPathSpecCheck, EachChangedSideInputIsFound) {
  auto s = isolation();
  struct Case {
    const char *file, *from, *to, *expect;
  } cases[] = {
      {"chain.sdc", "set_case_analysis 0 [get_ports u4_SLEEP]", "set_case_analysis 1 [get_ports u4_SLEEP]",
       "stage 4 (u4): side input SLEEP held at 1 (" },
      {"chain.sdc", "set_case_analysis 0 [get_ports u2_SLEEP]\n", "",
       "stage 2 (u2): side input SLEEP on port u2_SLEEP has no set_case_analysis"},
      {"chain.sdc", "set_case_analysis 0 [get_ports u2_SLEEP]\n",
       "set_case_analysis 0 [get_ports u2_SLEEP]\nset_case_analysis 0 [get_ports u2_SLEEP]\n",
       "set_case_analysis on port u2_SLEEP again (first line 11)"},
      {"chain.sdc", "set_case_analysis 0 [get_ports u2_SLEEP]", "set_case_analysis 0 u2_SLEEP",
       "set_case_analysis not read"},
      {"chain.sdc", "set_case_analysis 0 [get_ports u4_SLEEP]\n",
       "set_case_analysis 0 [get_ports u4_SLEEP]\nset_case_analysis 1 [get_ports in]\n",
       "set_case_analysis on in, which is no side-input port"},
      {"chain.v", ".SLEEP(u2_SLEEP)", ".SLEEP(u4_SLEEP)", "input port u2_SLEEP drives no stage pin"},
      {"chain.v", "u2 (.A(n1), .SLEEP(u2_SLEEP)", "u2 (.A(u2_SLEEP), .SLEEP(n1)",
       "stage 2 (u2): the path does not enter through pin A (specification timed_path_isolation.pins), net u2_SLEEP"},
      {"timed_path_used.json", "timed_path_isolation", "timed_path",
       "path timed_path, specification key timed_path_isolation"},
  };
  for (const auto &c : cases) {
    std::string dir = isolationRun("iso_changed");
    replaceIn(dir + "/" + c.file, c.from, c.to);
    auto diffs = TimedPathSpecCheck::differences(s, dir);
    EXPECT_NE(joined(diffs).find(c.expect), std::string::npos)
        << c.file << ": '" << c.from << "' -> '" << c.to << "' gave:\n" << joined(diffs);
  }
}

TEST(TimedPathSpecCheck, ASpecificationCaseValueChangedIsFound) {
  std::string dir = isolationRun("iso_spec_changed");
  auto s = isolation();
  s.case_analysis[1]["SLEEP"] = 1;
  auto diffs = TimedPathSpecCheck::differences(s, dir);
  ASSERT_EQ(diffs.size(), 1u) << joined(diffs);
  EXPECT_EQ(diffs[0], "in " + dir + "/chain.v, line 12, stage 2 (u2): side input SLEEP held at 0 (" + dir +
                          "/chain.sdc), specification timed_path_isolation.case_analysis 1");
  s = isolation();
  s.case_analysis[2]["A"] = 1;
  diffs = TimedPathSpecCheck::differences(s, dir);
  ASSERT_EQ(diffs.size(), 1u) << joined(diffs);
  EXPECT_NE(diffs[0].find("stage 3 (u3): pin A is not a side input held by set_case_analysis; specification "
                          "timed_path_isolation.case_analysis 1"),
            std::string::npos)
      << diffs[0];
}

TEST(TimedPathSpecCheck, FirstPathRunAgainstTheIsolationKeysDiffers) {
  // A run of the first path judged against the second path's keys: other cells, no side inputs.
  auto diffs = TimedPathSpecCheck::differences(isolation(), writeRun("first_as_iso", setup()));
  EXPECT_NE(joined(diffs).find("specification timed_path_isolation.cells"), std::string::npos) << joined(diffs);
  EXPECT_NE(joined(diffs).find("path timed_path, specification key timed_path_isolation"), std::string::npos)
      << joined(diffs);
}

TEST(TimedPathSetup, ReadsPinsAndCaseAnalysisAndRefusesBadOnes) {
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  auto s = TimedPathSetup::fromSpec(spec, spec, "timed_path_isolation");
  EXPECT_EQ(s.key, "timed_path_isolation");
  EXPECT_EQ(s.pins, std::vector<std::string>(5, "A"));
  ASSERT_EQ(s.case_analysis.size(), 5u);
  EXPECT_EQ(s.case_analysis[1], (std::map<std::string, int>{{"SLEEP", 0}}));
  EXPECT_TRUE(s.case_analysis[2].empty());
  // The first path names neither: every stage without side inputs, pins from the Liberty.
  auto first = TimedPathSetup::fromSpec(spec, spec);
  EXPECT_TRUE(first.pins.empty());
  EXPECT_EQ(first.case_analysis.size(), first.cells.size());
  auto dir = (std::filesystem::temp_directory_path() / ("wulk_setup_iso_" + std::to_string(getpid()))).string();
  const auto o = nlohmann::json::object();
  struct Bad {
    const char *name;
    nlohmann::json value;
    const char *expect;
  } bad[] = {
      {"pins", {"A", "A"}, "key 'timed_path_isolation.pins' must name one pin per stage (5)"},
      {"case_analysis", {o, {{"SLEEP", 2}}, o, o, o},
       "key 'timed_path_isolation.case_analysis' entry 2 pin SLEEP: the value must be 0 or 1"},
      {"case_analysis", {o, o, o}, "key 'timed_path_isolation.case_analysis' must be a list with one object per stage (5)"},
      {"case_analysis", {o, 0, o, o, o}, "key 'timed_path_isolation.case_analysis' entry 2 is not an object"},
  };
  for (const auto &b : bad) {
    auto j = spec.json();
    j["timed_path_isolation"][b.name] = b.value;
    wulk::writeFile(dir + "/bad.json", j.dump());
    try {
      TimedPathSetup::fromSpec(wulk::Spec::load(dir + "/bad.json"), spec, "timed_path_isolation");
      ADD_FAILURE() << b.expect;
    } catch (const wulk::Error &e) {
      EXPECT_NE(std::string(e.what()).find(b.expect), std::string::npos) << e.what();
    }
  }
}

TEST(TimedPathSetup, PathKeysAreTheSpecificationsList) {
  auto spec = wulk::Spec::load(wulk::Spec::defaultPath());
  EXPECT_EQ(TimedPathSetup::pathKeys(spec), (std::vector<std::string>{"timed_path", "timed_path_isolation"}));
  auto dir = (std::filesystem::temp_directory_path() / ("wulk_path_keys_" + std::to_string(getpid()))).string();
  for (const auto &[list, expect] : std::vector<std::pair<nlohmann::json, std::string>>{
           {nlohmann::json::array(), "key 'timed_paths' is an empty list"},
           {{"timed_path", "timed_path"}, "key 'timed_paths' names timed_path twice"},
           {{"timed_path", "nokit_path"}, "key 'timed_paths' names 'nokit_path', which is no key of the file"}}) {
    auto j = spec.json();
    j["timed_paths"] = list;
    wulk::writeFile(dir + "/keys.json", j.dump());
    try {
      TimedPathSetup::pathKeys(wulk::Spec::load(dir + "/keys.json"));
      ADD_FAILURE() << expect;
    } catch (const wulk::Error &e) {
      EXPECT_NE(std::string(e.what()).find(expect), std::string::npos) << e.what();
    }
  }
}

}  // namespace
