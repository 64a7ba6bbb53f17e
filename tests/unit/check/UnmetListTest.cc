#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <string>

#include "check/UnmetList.h"
#include "cli/UnmetCommand.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::check::UnmetKind;
using wulk::check::UnmetList;
using wulk::check::UnmetRow;

std::string tmpFile(const std::string &name, const std::string &text) {
  std::string p = ::testing::TempDir() + "/" + name;
  wulk::writeFile(p, text);
  return p;
}

TEST(UnmetList, PrintHasFixedFormat) {
  UnmetList l;
  l.add({UnmetKind::cell, "sky130_fd_sc_hd__lpflow_isobufsrc_1", "not built in this release"});
  l.add({UnmetKind::figure, "leakage x", "leakage gate: error +0.02 nW"});
  EXPECT_EQ(l.print(),
            "UNMET LIST (2 rows)\n"
            "  cell   sky130_fd_sc_hd__lpflow_isobufsrc_1 | not built in this release\n"
            "  figure leakage x | leakage gate: error +0.02 nW\n");
  EXPECT_EQ(UnmetList().print(), "UNMET LIST (0 rows)\n");
}

TEST(UnmetList, WriteAndReadBack) {
  UnmetList l;
  for (UnmetKind k : {UnmetKind::cell, UnmetKind::arc, UnmetKind::corner, UnmetKind::format, UnmetKind::fault,
                      UnmetKind::figure, UnmetKind::gate})
    l.add({k, std::string("name of ") + wulk::check::toString(k), "reason"});
  std::string p = ::testing::TempDir() + "/unmet_rt/unmet.json";
  l.writeJson(p);
  auto back = UnmetList::readJson(p);
  ASSERT_EQ(back.rows().size(), l.rows().size());
  for (std::size_t i = 0; i < l.rows().size(); ++i) EXPECT_TRUE(back.rows()[i] == l.rows()[i]) << "row " << i;
}

TEST(UnmetList, AppendCreatesThenExtendsARunList) {
  std::string p = ::testing::TempDir() + "/unmet_append/unmet.json";
  std::remove(p.c_str());
  UnmetList::appendJson(p, {{UnmetKind::arc, "a", "r1"}});
  UnmetList::appendJson(p, {{UnmetKind::figure, "b", "r2"}, {UnmetKind::gate, "c", "r3"}});
  auto l = UnmetList::readJson(p);
  ASSERT_EQ(l.rows().size(), 3u);
  EXPECT_EQ(l.rows()[0].name, "a");
  EXPECT_EQ(l.rows()[2].reason, "r3");
  auto bad = tmpFile("unmet_append_bad.json", "{\"rows\": 3}");
  EXPECT_THROW(UnmetList::appendJson(bad, {{UnmetKind::arc, "a", "r"}}), wulk::Error);
}

TEST(UnmetList, UnknownKindNamesFileAndRow) {
  auto p = tmpFile("unmet_kind.json", R"({"rows":[{"kind":"cell","name":"a","reason":"r"},
    {"kind":"command","name":"b","reason":"r"}]})");
  try {
    UnmetList::readJson(p);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "in " + p + ", rows[1]: unknown kind 'command' (kinds: cell, arc, corner, format, fault, figure, gate)");
  }
}

TEST(UnmetList, GarbledFilesAreErrors) {
  EXPECT_THROW(UnmetList::readJson(tmpFile("u1.json", R"({"rows":[{"kind":"cell","name":"a"}]})")), wulk::Error);
  EXPECT_THROW(UnmetList::readJson(tmpFile("u2.json", R"({"rows":[{"kind":"cell","name":"","reason":"r"}]})")),
               wulk::Error);
  EXPECT_THROW(UnmetList::readJson(tmpFile("u3.json", R"({"rows":[{"kind":"cell","name":"a","reason":5}]})")),
               wulk::Error);
  EXPECT_THROW(UnmetList::readJson(tmpFile("u4.json", R"({"row":[]})")), wulk::Error);
  EXPECT_THROW(UnmetList::readJson(tmpFile("u5.json", R"([])")), wulk::Error);
  EXPECT_THROW(UnmetList::readJson(::testing::TempDir() + "/no_such_unmet.json"), wulk::Error);
  auto p = tmpFile("u6.json", "{\"rows\": [\n{\"kind\": \"cell\",\n\"name\" \"a\"}]}");
  try {
    UnmetList::readJson(p);
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("in " + p + ", line 3: JSON syntax error"), std::string::npos) << e.what();
  }
}

TEST(UnmetList, RowsWithLineBreaksAreRefused) {
  UnmetList l;
  EXPECT_THROW(l.add({UnmetKind::gate, "a\nb", "r"}), wulk::Error);
  EXPECT_THROW(l.add({UnmetKind::gate, "a", "r\n"}), wulk::Error);
  EXPECT_THROW(l.add({UnmetKind::gate, "a", ""}), wulk::Error);
  EXPECT_TRUE(l.rows().empty());
}

TEST(UnmetList, StaticListHoldsTheRowsOfTheSpecification) {
  auto l = UnmetList::readJson(std::string(WULK_SOURCE_DIR) + "/spec/unmet.json");
  auto has = [&](UnmetKind k, const std::string &name) {
    return std::any_of(l.rows().begin(), l.rows().end(), [&](const UnmetRow &r) {
      return r.kind == k && r.name == name && r.reason.rfind("not built in this release", 0) == 0;
    });
  };
  EXPECT_TRUE(has(UnmetKind::cell, "sky130_fd_sc_hd__lpflow_inputisolatch_1"));
  // The isolation cells are built: no row says they are not.
  for (const char *c : {"sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1",
                        "sky130_fd_sc_hd__lpflow_isobufsrc_1"})
    EXPECT_FALSE(has(UnmetKind::cell, c)) << c;
  const std::string latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1/";
  for (const char *a : {"D->Q combinational", "SLEEP_B->Q rising_edge", "SLEEP_B->D setup_falling",
                        "SLEEP_B->D hold_falling", "SLEEP_B min_pulse_width"})
    EXPECT_TRUE(has(UnmetKind::arc, latch + a)) << a;
  // The VDD fit, its scaled tables and its planted fault are built: no row says they are not.
  EXPECT_FALSE(has(UnmetKind::figure, "delay and transition fit against VDD"));
  EXPECT_FALSE(has(UnmetKind::figure, "scaled NLDM tables at a VDD between the kit's shipped corners"));
  EXPECT_FALSE(has(UnmetKind::fault, "VDD fit inverted"));
  EXPECT_TRUE(has(UnmetKind::corner, "ss (other than the ss_n40C VDD sweep)"));
  EXPECT_TRUE(has(UnmetKind::corner, "ff"));
  for (const char *c : {"edit", "merge", "subset", "scale"})
    EXPECT_TRUE(has(UnmetKind::format, std::string("wulk ") + c + " command")) << c;
  for (const char *c : {"inputiso0p_1", "inputiso1p_1", "isobufsrc_1"})
    EXPECT_TRUE(has(UnmetKind::cell, std::string("sky130_fd_sc_hdll__") + c + " (hdll twin of sky130_fd_sc_hd__lpflow_" +
                                         c + ")"))
        << c;
}

TEST(UnmetCommand, MissingRunListIsAnError) {
  EXPECT_THROW(cmdUnmet({"--run", ::testing::TempDir() + "/no_such_run_folder"}), wulk::Error);
  EXPECT_THROW(cmdUnmet({"--bogus"}), wulk::Error);
  EXPECT_THROW(cmdUnmet({"--run"}), wulk::Error);
}

TEST(UnmetCommand, PrintsStaticAndRunRows) {
  UnmetList run;
  run.add({UnmetKind::arc, "c/A->Y cell_rise (extracted)", "kit median gate: median |err| 12.000 %"});
  std::string dir = ::testing::TempDir() + "/unmet_run";
  run.writeJson(dir + "/unmet.json");
  auto st = tmpFile("unmet_static.json", R"({"rows":[{"kind":"corner","name":"ss","reason":"not built"}]})");
  ::testing::internal::CaptureStdout();
  int rc = cmdUnmet({"--static", st, "--run", dir});
  std::string out = ::testing::internal::GetCapturedStdout();
  EXPECT_EQ(rc, 0);
  EXPECT_EQ(out,
            "UNMET LIST (2 rows)\n"
            "  corner ss | not built\n"
            "  arc    c/A->Y cell_rise (extracted) | kit median gate: median |err| 12.000 %\n");
}

TEST(UnmetCommand, PrintsTheRowsOfEveryRunFolderNamed) {
  UnmetList a, b;
  a.add({UnmetKind::arc, "c/A->Y cell_rise (extracted)", "from the first run"});
  b.add({UnmetKind::figure, "ss_n40C_1v28 c/A->Y cell_fall (extracted)", "from the second run"});
  const std::string da = ::testing::TempDir() + "/unmet_run_a", db = ::testing::TempDir() + "/unmet_run_b";
  a.writeJson(da + "/unmet.json");
  b.writeJson(db + "/unmet.json");
  auto st = tmpFile("unmet_static2.json", R"({"rows":[]})");
  ::testing::internal::CaptureStdout();
  int rc = cmdUnmet({"--static", st, "--run", da, "--run", db});
  std::string out = ::testing::internal::GetCapturedStdout();
  EXPECT_EQ(rc, 0);
  EXPECT_EQ(out,
            "UNMET LIST (2 rows)\n"
            "  arc    c/A->Y cell_rise (extracted) | from the first run\n"
            "  figure ss_n40C_1v28 c/A->Y cell_fall (extracted) | from the second run\n");
  // One of the folders without its list: an error, not a shorter list.
  EXPECT_THROW(cmdUnmet({"--static", st, "--run", da, "--run", ::testing::TempDir() + "/no_such_run"}), wulk::Error);
}

}  // namespace
