#include <gtest/gtest.h>

#include <string>

#include "spice/DeckTemplate.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

std::string message(const wulk::spice::DeckTemplate &t, const std::map<std::string, std::string> &v) {
  try {
    t.fill(v);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

TEST(DeckTemplate, FillsEveryPlaceholder) {
  wulk::spice::DeckTemplate t("* deck\nR1 {{A}} 0 {{R}}\nC1 {{A}} 0 1p\n", "t.sp");
  EXPECT_EQ(t.fill({{"A", "n1"}, {"R", "1k"}}), "* deck\nR1 n1 0 1k\nC1 n1 0 1p\n");
}

TEST(DeckTemplate, PlaceholderWithoutValueNamesFileAndLine) {
  wulk::spice::DeckTemplate t("* deck\nR1 a 0 1k\nC1 {{NODE}} 0 {{CAP}}\n", "x.sp");
  EXPECT_EQ(message(t, {{"NODE", "a"}}), "in x.sp, line 3: placeholder {{CAP}} has no value");
}

TEST(DeckTemplate, ValueWithoutPlaceholderIsAnError) {
  wulk::spice::DeckTemplate t("R1 {{A}} 0 1k\n", "y.sp");
  EXPECT_EQ(message(t, {{"A", "a"}, {"B", "b"}}), "in y.sp: value given for {{B}}, which the template does not contain");
}

TEST(DeckTemplate, UnclosedOrMalformedPlaceholderIsAnError) {
  EXPECT_EQ(message(wulk::spice::DeckTemplate("a\nR1 {{A 0 1k\n}}\n", "z.sp"), {{"A", "a"}}),
            "in z.sp, line 2: '{{' without a closing '}}' on the same line");
  EXPECT_EQ(message(wulk::spice::DeckTemplate("R1 {{a-b}} 0\n", "w.sp"), {}),
            "in w.sp, line 1: placeholder '{{a-b}}' is not a NAME of A-Z, 0-9, _");
}

TEST(DeckTemplate, ShippedTemplatesLoadAndHaveSectionComments) {
  for (const char *name : {"arc_sweep.cir.sp", "arc_sweep.control.sp", "arc_sweep.run.sp", "leakage.cir.sp",
                           "leakage.copy.sp", "leakage.control.sp", "indep_edge.cir.sp", "indep_timing.control.sp",
                           "indep_pincap.control.sp", "indep_leakage.cir.sp", "indep_leakage.control.sp"}) {
    auto t = wulk::spice::DeckTemplate::named(name);
    EXPECT_EQ(t.text().rfind("* ", 0), 0u) << name << " does not start with a '*' comment";
  }
}

TEST(DeckTemplate, MissingTemplateFileIsAnError) {
  EXPECT_THROW(wulk::spice::DeckTemplate::named("no_such_template.sp"), wulk::Error);
}

}  // namespace
