#include <gtest/gtest.h>

#include <map>
#include <string>

#include "layout/StressAnnotation.h"
#include "util/Error.h"

namespace {

using wulk::layout::SpiceSubckt;
using wulk::layout::StressAnnotation;

// A CDL cell and an extraction of it, written for this test (names and values are the test's own).
SpiceSubckt cdl() {
  return SpiceSubckt::parse(
      ".SUBCKT t A Y G B P N\nMMN1 Y A G B nfet_01v8 w=0.5 l=0.15 sa=0.3 sb=0.4 sd=0.5\n"
      "MMP1 Y A P N pfet_01v8_hvt m=2 w=1 l=0.15 sa=0.31 sb=0.41 sd=0.51\n.ENDS\n",
      "t.cdl", "t");
}

SpiceSubckt extracted() {
  return SpiceSubckt::parse(
      ".subckt t A Y G B P N\nX0 Y A P N sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
      "X1 G A Y B sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\nX2 P A Y N sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n",
      "t.pex.spice", "t");
}

const std::map<std::string, std::string> kMatch{{"X0", "MMP1"}, {"X1", "MMN1"}, {"X2", "MMP1"}};

std::string annotateError(SpiceSubckt s, const SpiceSubckt &c, const std::map<std::string, std::string> &m) {
  try {
    StressAnnotation::annotate(s, c, m);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

TEST(StressAnnotation, EveryDeviceGetsItsCdlDevicesValues) {
  auto s = extracted();
  StressAnnotation::annotate(s, cdl(), kMatch);
  EXPECT_EQ(s.instances[0].params.at("sa"), "0.31");
  EXPECT_EQ(s.instances[0].params.at("sd"), "0.51");
  EXPECT_EQ(s.instances[1].params.at("sb"), "0.4");
  EXPECT_EQ(s.instances[2].params.at("sb"), "0.41");
  EXPECT_TRUE(StressAnnotation::check(s, cdl(), kMatch).empty());
}

TEST(StressAnnotation, ADeviceWithoutAMatchIsAnErrorNeverADefault) {
  auto m = kMatch;
  m.erase("X2");
  EXPECT_EQ(annotateError(extracted(), cdl(), m),
            "in t.pex.spice, line 4, device X2 has no matched device in t.cdl; its sa, sb, sd are not given");
  m = kMatch;
  m["X2"] = "MMP9";
  EXPECT_EQ(annotateError(extracted(), cdl(), m), "in t.pex.spice, line 4, device X2: its matched device MMP9 is not in t.cdl");
  auto c = SpiceSubckt::parse(".SUBCKT t A Y G B P N\nMMN1 Y A G B nfet_01v8 w=0.5 l=0.15 sa=0.3 sd=0.5\n"
                              "MMP1 Y A P N pfet_01v8_hvt w=1 l=0.15 sa=0.3 sb=0.4 sd=0.5\n.ENDS\n",
                              "t.cdl", "t");
  EXPECT_EQ(annotateError(extracted(), c, kMatch),
            "in t.cdl, line 2, device MMN1 (matched to X1 of t.pex.spice) has no sb");
}

// The check over every device: one device off while the rest carry their values, just past and just
// within the tolerance on each side, and one device without a value.
TEST(StressAnnotation, CheckFindsTheOneDeviceOff) {
  auto good = extracted();
  StressAnnotation::annotate(good, cdl(), kMatch);
  const double r = StressAnnotation::kRelTol;
  for (double sign : {+1.0, -1.0}) {
    for (double k : {1.01, 0.99}) {
      auto s = good;
      char b[40];
      std::snprintf(b, sizeof b, "%.15g", 0.41 * (1 + sign * k * r));
      s.instances[2].params["sb"] = b;
      auto f = StressAnnotation::check(s, cdl(), kMatch);
      if (k > 1) {
        ASSERT_EQ(f.size(), 1u) << "sb=" << b;
        EXPECT_EQ(f[0], std::string("in t.pex.spice, line 4, device X2: sb=") + b + ", its CDL device MMP1 has sb=0.41");
      } else {
        EXPECT_TRUE(f.empty()) << "sb=" << b << ": " << (f.empty() ? "" : f[0]);
      }
    }
  }
  auto s = good;
  s.instances[1].params.erase("sd");
  EXPECT_EQ(StressAnnotation::check(s, cdl(), kMatch),
            (std::vector<std::string>{"in t.pex.spice, line 3, device X1: no sd"}));
  auto none = extracted();  // as Magic writes it: no device has them
  EXPECT_EQ(StressAnnotation::check(none, cdl(), kMatch).size(), 9u);
  auto m = kMatch;
  m.erase("X0");
  EXPECT_EQ(StressAnnotation::check(good, cdl(), m),
            (std::vector<std::string>{"in t.pex.spice, line 2, device X0: no matched device in t.cdl"}));
}

}  // namespace
