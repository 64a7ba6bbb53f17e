#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "layout/LvsVerdict.h"
#include "util/Process.h"

namespace {

using wulk::layout::LvsEvidence;
using wulk::layout::LvsVerdict;

const std::string kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::vector<std::string> kPorts = {"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"};

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

wulk::ProcessResult exited(int code) {
  wulk::ProcessResult p;
  p.exit_code = code;
  return p;
}

// Evidence of a clean run of netgen on the named report fixture, ports equal to the schematic's.
LvsEvidence evidence(const std::string &report) {
  LvsEvidence e;
  e.cell = kBuf;
  e.netgen = exited(0);
  e.report_path = fixture(report);
  e.report_text = wulk::readFile(e.report_path);
  e.extracted_ports = kPorts;
  e.schematic_ports = kPorts;
  return e;
}

std::string replaced(std::string text, const std::string &from, const std::string &to) {
  auto at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "fixture text lacks: " << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// The verdict fails with exactly one reason, which contains `reason`.
void onlyFails(const LvsVerdict &v, const std::string &reason) {
  EXPECT_FALSE(v.pass()) << v.line();
  ASSERT_EQ(v.failures.size(), 1u) << v.line();
  EXPECT_NE(v.failures[0].find(reason), std::string::npos) << "expected '" << reason << "' in: " << v.line();
}

TEST(LvsVerdict, UniqueMatchPasses) {
  auto v = LvsVerdict::judge(evidence("match_clkbuf.out"));
  EXPECT_TRUE(v.pass()) << v.line();
  EXPECT_EQ(v.line(), "LVS " + kBuf + ": PASS");
}

TEST(LvsVerdict, OnlyNetgenExitFails) {
  auto e = evidence("match_clkbuf.out");
  e.netgen = exited(1);
  onlyFails(LvsVerdict::judge(e), "netgen ended with exit 1");
}

TEST(LvsVerdict, OnlyNetgenSignalFails) {
  auto e = evidence("match_clkbuf.out");
  e.netgen = wulk::ProcessResult{};
  e.netgen.signaled = true;
  e.netgen.signal = 11;
  onlyFails(LvsVerdict::judge(e), "netgen ended with killed by signal 11");
}

TEST(LvsVerdict, OnlyMissingReportFails) {
  auto e = evidence("match_clkbuf.out");
  e.report_path = fixture("absent.out");
  e.report_text.reset();
  auto v = LvsVerdict::judge(e);
  onlyFails(v, "no report: " + fixture("absent.out") + " was not written");
  EXPECT_EQ(v.line(), "LVS " + kBuf + ": FAIL no report: " + fixture("absent.out") + " was not written");
}

TEST(LvsVerdict, OnlyEmptyReportFails) { onlyFails(LvsVerdict::judge(evidence("empty.out")), "empty report"); }

TEST(LvsVerdict, OnlyFinalResultMissingFailsOnTruncatedReport) {
  onlyFails(LvsVerdict::judge(evidence("truncated.out")), "report has no final result (cut or garbled)");
}

TEST(LvsVerdict, ReportCutInsideTheSummaryFails) {
  auto e = evidence("match_clkbuf.out");
  e.report_text = e.report_text->substr(0, e.report_text->find("Number of devices:"));
  auto v = LvsVerdict::judge(e);
  EXPECT_FALSE(v.pass());
  EXPECT_NE(v.line().find("no final result"), std::string::npos) << v.line();
  EXPECT_NE(v.line().find("no device counts"), std::string::npos) << v.line();
}

TEST(LvsVerdict, GarbledReportFails) {
  auto v = LvsVerdict::judge(evidence("garbled.out"));
  EXPECT_FALSE(v.pass());
  EXPECT_NE(v.line().find("no final result"), std::string::npos) << v.line();
}

TEST(LvsVerdict, OnlyComparedCellFailsOnAnotherCellsReport) {
  auto e = evidence("match_clkinv.out");
  onlyFails(LvsVerdict::judge(e), "report compares sky130_fd_sc_hd__lpflow_clkinvkapwr_1 with "
                                  "sky130_fd_sc_hd__lpflow_clkinvkapwr_1, not " + kBuf);
}

TEST(LvsVerdict, OnlyFinalResultFailsOnNetMismatch) {
  onlyFails(LvsVerdict::judge(evidence("net_mismatch.out")), "final result: Netlists do not match.");
}

TEST(LvsVerdict, OnlyPropertyErrorsFail) {
  auto v = LvsVerdict::judge(evidence("property_error.out"));
  onlyFails(v, "property errors");
  EXPECT_EQ(v.line(), "LVS " + kBuf + ": FAIL property errors");
}

TEST(LvsVerdict, PropertyErrorSeenEvenWhenTheLastLinesAreCut) {
  auto e = evidence("property_error.out");
  e.report_text = e.report_text->substr(0, e.report_text->find("Property errors were found."));
  onlyFails(LvsVerdict::judge(e), "property errors");
}

TEST(LvsVerdict, OnlyDeviceCountFailsInEitherOrder) {
  const std::string row = "Number of devices: 4                       |Number of devices: 4";
  for (auto [a, b] : {std::pair<int, int>{4, 3}, std::pair<int, int>{3, 4}}) {
    auto e = evidence("match_clkbuf.out");
    e.report_text = replaced(*e.report_text, row,
                             "Number of devices: " + std::to_string(a) + " |Number of devices: " + std::to_string(b));
    onlyFails(LvsVerdict::judge(e), "device count " + std::to_string(a) + " (layout) vs " + std::to_string(b) +
                                        " (schematic)");
  }
}

TEST(LvsVerdict, OnlyNetCountFailsInEitherOrder) {
  const std::string row = "Number of nets: 7                          |Number of nets: 7";
  for (auto [a, b] : {std::pair<int, int>{7, 6}, std::pair<int, int>{6, 7}}) {
    auto e = evidence("match_clkbuf.out");
    e.report_text = replaced(*e.report_text, row,
                             "Number of nets: " + std::to_string(a) + " |Number of nets: " + std::to_string(b));
    onlyFails(LvsVerdict::judge(e), "net count " + std::to_string(a) + " (layout) vs " + std::to_string(b) +
                                        " (schematic)");
  }
}

TEST(LvsVerdict, OnlyDeviceCountsMissingFails) {
  auto e = evidence("match_clkbuf.out");
  e.report_text = replaced(*e.report_text, "Number of devices: 4                       |Number of devices: 4", "");
  onlyFails(LvsVerdict::judge(e), "report has no device counts");
}

TEST(LvsVerdict, RealDeviceCountMismatchFails) {
  auto v = LvsVerdict::judge(evidence("device_count.out"));
  EXPECT_FALSE(v.pass());
  EXPECT_NE(v.line().find("device count 4 (layout) vs 3 (schematic)"), std::string::npos) << v.line();
  EXPECT_NE(v.line().find("final result: Top level cell failed pin matching."), std::string::npos) << v.line();
}

TEST(LvsVerdict, OnlyPortOrderFailsWhereNetgenMatchesByName) {
  auto e = evidence("port_order.out");
  e.extracted_ports = {"KAPWR", "A", "VGND", "VNB", "VPB", "VPWR", "X"};
  onlyFails(LvsVerdict::judge(e),
            "port list (KAPWR A VGND VNB VPB VPWR X) (layout) differs from (A KAPWR VGND VNB VPB VPWR X) (schematic)");
}

TEST(LvsVerdict, PortShortFailsOnPortListAndFinalResult) {
  auto e = evidence("port_short.out");
  e.extracted_ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
  auto v = LvsVerdict::judge(e);
  ASSERT_EQ(v.failures.size(), 2u) << v.line();
  EXPECT_EQ(v.failures[0], "final result: Top level cell failed pin matching.");
  EXPECT_EQ(v.failures[1], "port list (A VGND VNB VPB VPWR X) (layout) differs from (A KAPWR VGND VNB VPB VPWR X) "
                           "(schematic)");
}

TEST(LvsVerdict, OnlyShortPortListFailsEvenOnAMatchingReport) {
  auto e = evidence("match_clkbuf.out");
  e.extracted_ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
  onlyFails(LvsVerdict::judge(e), "port list (A VGND VNB VPB VPWR X) (layout) differs");
}

TEST(LvsVerdict, EmptySchematicPortListFails) {
  auto e = evidence("match_clkbuf.out");
  e.schematic_ports.clear();
  e.extracted_ports.clear();
  onlyFails(LvsVerdict::judge(e), "schematic port list is empty");
}

}  // namespace
