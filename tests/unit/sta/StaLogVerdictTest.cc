#include "sta/StaLogVerdict.h"

#include <gtest/gtest.h>

#include "util/Process.h"

namespace {

using wulk::ProcessResult;
using wulk::sta::StaLogVerdict;

const std::string kFixtures = std::string(WULK_TESTS_DIR) + "/fixtures/sta/logs/";
const std::string kEnd = "WULK_READ_CHECK_END";

ProcessResult exited(int code) {
  ProcessResult r;
  r.exit_code = code;
  return r;
}

ProcessResult killed(int signal) {
  ProcessResult r;
  r.signaled = true;
  r.signal = signal;
  return r;
}

std::string fixture(const std::string &name) { return wulk::readFile(kFixtures + name); }

// Logs captured from OpenSTA 3.1.0 running tcl/sta/read_check.tcl on tests/cases/sta/*.lib.
TEST(StaLogVerdict, CleanReadPasses) {
  auto v = StaLogVerdict::judge("sta", exited(0), fixture("wulk_sta_test.out"), fixture("wulk_sta_test.err"), kEnd,
                                true);
  EXPECT_TRUE(v.pass) << v.reason;
}

TEST(StaLogVerdict, WarningFailsWithTheLine) {
  auto v = StaLogVerdict::judge("sta", exited(0), fixture("bad_related_pin.out"), "", kEnd, true);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.reason.find("stdout line 2: Warning 1294:"), std::string::npos) << v.reason;
}

TEST(StaLogVerdict, SyntaxErrorFails) {
  auto v = StaLogVerdict::judge("sta", exited(1), fixture("bad_syntax.out"), "", kEnd, true);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.reason.find("syntax error"), std::string::npos) << v.reason;
}

TEST(StaLogVerdict, DuplicatePinReportedByTheScriptFails) {
  auto v = StaLogVerdict::judge("sta", exited(0), fixture("bad_duplicate_pin.out"), "", kEnd, true);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.reason.find("has pin A more than once"), std::string::npos) << v.reason;
}

TEST(StaLogVerdict, CrashFailsAsCrash) {
  auto v = StaLogVerdict::judge("sta", killed(11), fixture("bad_function_pin.out"), "", kEnd, true);
  EXPECT_FALSE(v.pass);
  EXPECT_EQ(v.reason, "sta crashed: killed by signal 11 (Segmentation fault)");
}

TEST(StaLogVerdict, NonZeroExitWithoutMessageFails) {
  auto v = StaLogVerdict::judge("sta", exited(1), "WULK_READ_BEGIN liberty\n", "invalid command name \"foo\"\n",
                                kEnd, true);
  EXPECT_FALSE(v.pass);
  EXPECT_EQ(v.reason, "sta ended with exit 1");
}

TEST(StaLogVerdict, MissingEndMarkerFails) {
  std::string out = fixture("wulk_sta_test.out");
  out = out.substr(0, out.find(kEnd));
  auto v = StaLogVerdict::judge("sta", exited(0), out, "", kEnd, true);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.reason.find("no end marker"), std::string::npos) << v.reason;
}

TEST(StaLogVerdict, UnexpectedLineFailsOnlyWhenMarkersAreRequired) {
  std::string out = "WULK_READ_BEGIN liberty\nsomething printed\nWULK_READ_END liberty\n" + kEnd + "\n";
  auto strict = StaLogVerdict::judge("sta", exited(0), out, "", kEnd, true);
  EXPECT_FALSE(strict.pass);
  EXPECT_NE(strict.reason.find("unexpected line 2: something printed"), std::string::npos) << strict.reason;
  auto loose = StaLogVerdict::judge("sta", exited(0), out, "", kEnd, false);
  EXPECT_TRUE(loose.pass) << loose.reason;
}

TEST(StaLogVerdict, AnythingOnStderrFails) {
  auto v = StaLogVerdict::judge("sta", exited(0), fixture("wulk_sta_test.out"), "note\n", kEnd, true);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.reason.find("wrote to stderr, line 1: note"), std::string::npos) << v.reason;
}

TEST(StaLogVerdict, LowerCaseErrorWordFails) {
  auto v = StaLogVerdict::judge("sta", exited(0), "tcl error in proc\n" + kEnd + "\n", "", kEnd, false);
  EXPECT_FALSE(v.pass);
}

}  // namespace
