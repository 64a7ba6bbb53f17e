#include <gtest/gtest.h>

#include <string>

#include "layout/NodeNets.h"
#include "util/Error.h"

namespace {

using wulk::layout::NodeNets;
using wulk::layout::SpiceSubckt;

const std::string kBuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";

std::string fixture(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/fixtures/layout/" + name; }

TEST(NodeNets, MapsExtresistNodesToTheirNets) {
  auto rc = SpiceSubckt::read(fixture("clkbuf.rc-magic.spice"), kBuf);
  auto c = SpiceSubckt::read(fixture("clkbuf.conly.spice"), kBuf);
  auto m = NodeNets::map(rc, c);
  EXPECT_EQ(m.net("X"), "X");
  EXPECT_EQ(m.net("X.t0"), "X");
  EXPECT_EQ(m.net("X.n1"), "X");
  // extresist drops the '#' of Magic's generated names.
  EXPECT_EQ(m.net("a_75_212.t0"), "a_75_212#");
  EXPECT_EQ(m.net("a_75_212.n1"), "a_75_212#");
  EXPECT_FALSE(m.hasNode("a_75_212#"));
  EXPECT_EQ(m.nodes_of.at("a_75_212#"),
            (std::vector<std::string>{"a_75_212.n0", "a_75_212.n1", "a_75_212.t0", "a_75_212.t1", "a_75_212.t2",
                                      "a_75_212.t3"}));
  EXPECT_EQ(m.nets.size(), 8u);
}

TEST(NodeNets, ANodeOfNoNetIsAnErrorWithFileAndLine) {
  auto c = SpiceSubckt::parse(".subckt c a b\nC0 a b 1f\n.ends\n", "c.sp", "c");
  auto rc = SpiceSubckt::parse(".subckt c a b\nR0 a a.t0 5\nR1 a.t0 q.t1 5\nC0 a b 1f\n.ends\n", "rc.sp", "c");
  try {
    NodeNets::map(rc, c);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "in rc.sp, line 3: node q.t1 of R1 belongs to no net of c.sp");
  }
  // Suffixes other than .t<k> and .n<k> are no extresist node.
  auto rc2 = SpiceSubckt::parse(".subckt c a b\nR0 a a.x0 5\n.ends\n", "rc2.sp", "c");
  EXPECT_THROW(NodeNets::map(rc2, c), wulk::Error);
  auto other = SpiceSubckt::parse(".subckt c b a\nC0 a b 1f\n.ends\n", "o.sp", "c");
  EXPECT_THROW(NodeNets::map(other, c), wulk::Error);
}

}  // namespace
