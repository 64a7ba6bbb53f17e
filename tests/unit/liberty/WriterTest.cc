#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <random>
#include <string>

#include "liberty/Compare.h"
#include "liberty/LibertyIO.h"
#include "liberty/Parser.h"
#include "liberty/Writer.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using namespace wulk::liberty;

std::string casePath(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/cases/liberty/" + name; }

void expectNoDifferences(const Library &a, const Library &b, const std::string &what) {
  auto diffs = Compare::libraries(a, b, Compare::Tolerances());
  for (const auto &d : diffs) ADD_FAILURE() << what << ": " << d.str();
}

TEST(Writer, NumbersReadBackAsTheSameDouble) {
  for (double v : {0.1, 1.0, 25.0, 1e-300, 5e-324, 123456789.123, -0.0037983, 0.0017945, 1.7976931348623157e308}) {
    std::string s = Writer::number(v);
    EXPECT_EQ(std::strtod(s.c_str(), nullptr), v) << s;
  }
  EXPECT_EQ(Writer::number(0.1), "0.1");
  EXPECT_EQ(Writer::number(25.0), "25");
  std::mt19937_64 rng(20261217);
  std::uniform_real_distribution<double> mant(-1.0, 1.0);
  std::uniform_int_distribution<int> expo(-30, 30);
  for (int i = 0; i < 20000; ++i) {
    double v = std::ldexp(mant(rng), expo(rng));
    std::string s = Writer::number(v);
    ASSERT_EQ(std::strtod(s.c_str(), nullptr), v) << s;
  }
}

TEST(Writer, SmallLibraryWrittenAndReadBackIsTheSameModel) {
  Library a = readLibertyFile(casePath("small.lib"));
  std::string text = formatLiberty(a);
  Library b = readLibertyText(text, "written.lib");
  expectNoDifferences(a, b, "small.lib written and read back");
  // Writing the re-read model gives the same text: the writer is stable.
  EXPECT_EQ(formatLiberty(b), text);
}

TEST(Writer, WriteFileAndReadFile) {
  Library a = readLibertyFile(casePath("small.lib"));
  std::string p = ::testing::TempDir() + "/wulk_writer_test/small_written.lib";
  writeLibertyFile(a, p);
  Library b = readLibertyFile(p);
  expectNoDifferences(a, b, p);
}

TEST(Writer, UsualOrderInsideACell) {
  Library a = readLibertyFile(casePath("small.lib"));
  std::string text = formatLiberty(a);
  std::size_t cell = text.find("cell (\"inv_a\")");
  ASSERT_NE(cell, std::string::npos);
  std::size_t area = text.find("area :", cell), leak = text.find("cell_leakage_power :", cell),
              lp = text.find("leakage_power ()", cell), pg = text.find("pg_pin (", cell), pin = text.find("pin (\"A\")", cell);
  EXPECT_LT(area, leak);
  EXPECT_LT(leak, lp);
  EXPECT_LT(lp, pg);
  EXPECT_LT(pg, pin);
  std::size_t header = text.find("time_unit"), tmpl = text.find("lu_table_template"), first_cell = text.find("cell (");
  EXPECT_LT(header, tmpl);
  EXPECT_LT(tmpl, first_cell);
}

TEST(Writer, ExtrasFollowTheItemTheyFollowedInTheFile) {
  Library a = readLibertyFile(casePath("small.lib"));
  std::string text = formatLiberty(a);
  // define and technology opened the library; power_lut_template followed lu_table_template(con_2)
  // and stays before the cells that use it; the statetable followed pin Q.
  EXPECT_EQ(text.find("    define("), text.find("{\n") + 2);
  EXPECT_LT(text.find("define("), text.find("technology("));
  EXPECT_LT(text.find("technology("), text.find("delay_model"));
  EXPECT_LT(text.find("lu_table_template (\"con_2\")"), text.find("power_lut_template"));
  EXPECT_LT(text.find("power_lut_template"), text.find("cell ("));
  EXPECT_LT(text.find("pin (\"Q\")"), text.find("statetable"));
  EXPECT_LT(text.find("area : 20"), text.find("ff (\"IQ\", \"IQN\")"));
  EXPECT_LT(text.find("ff (\"IQ\", \"IQN\")"), text.find("pin (\"CK\")"));
}

TEST(Writer, ExtrasAddedWithoutPlaceGoAtTheEndOfTheGroup) {
  Library a = readLibertyFile(casePath("small.lib"));
  Cell &inv = *a.findCell("inv_a");
  ast::Node note;
  note.kind = ast::Node::Kind::simple_attribute;
  note.name = "dont_touch";
  note.values.push_back({ast::Value::Kind::word, "true", {}});
  inv.extras.nodes.push_back(note);
  Cell added;
  added.name = "new_cell";
  added.area = 1.25;
  a.cells.push_back(added);
  std::string text = formatLiberty(a);
  std::size_t cell = text.find("cell (\"inv_a\")"), next = text.find("cell (\"dff_b\")");
  std::size_t dt = text.find("dont_touch : true;");
  EXPECT_GT(dt, text.find("pin (\"Y\")", cell));
  EXPECT_LT(dt, next);
  Library b = readLibertyText(text, "edited.lib");
  ASSERT_NE(b.findCell("new_cell"), nullptr);
  EXPECT_EQ(b.findCell("new_cell")->area.value_or(-1), 1.25);
  expectNoDifferences(a, b, "edited model");
}

TEST(Writer, ToleratedInputsAreWrittenAsPlainLiberty) {
  for (const char *name : {"tolerance/semicolon_before_brace.lib", "tolerance/semicolon_at_line_end.lib",
                           "tolerance/semicolon_after_brace.lib", "tolerance/line_comments.lib"}) {
    Library a = readLibertyFile(casePath(name));
    std::string text = formatLiberty(a);
    Library b = readLibertyText(text, "written.lib");
    expectNoDifferences(a, b, name);
    EXPECT_EQ(text.find("};"), std::string::npos) << name;
  }
}

TEST(Writer, CommentsBeforeModelledItemsAreWrittenBack) {
  std::string text =
      "/* head */\nlibrary (x) {\n  /* before unit */\n  time_unit : \"1ns\";\n  /* before cell */\n"
      "  cell (c) {\n    /* before area */\n    area : 1;\n    pin (A) {\n      /* before timing */\n"
      "      timing () {\n        related_pin : B;\n        /* closing timing */\n      }\n    }\n"
      "    /* closing cell */\n  }\n}\n/* tail */\n";
  Library L = readLibertyText(text, "mem.lib");
  std::string out = formatLiberty(L);
  auto at = [&](const std::string &s) {
    std::size_t p = out.find(s);
    EXPECT_NE(p, std::string::npos) << s << " not in\n" << out;
    return p;
  };
  EXPECT_EQ(at("/* head */\nlibrary (\"x\") {"), 0u);
  EXPECT_LT(at("    /* before unit */\n    time_unit"), at("/* before cell */"));
  EXPECT_LT(at("    /* before cell */\n    cell (\"c\")"), at("/* before area */"));
  EXPECT_LT(at("        /* before area */\n        area : 1;"), at("/* before timing */"));
  EXPECT_LT(at("            /* before timing */\n            timing () {"), at("/* closing timing */"));
  EXPECT_LT(at("                related_pin : \"B\";\n                /* closing timing */\n            }"),
            at("/* closing cell */"));
  EXPECT_LT(at("        /* closing cell */\n    }\n}\n"), at("/* tail */"));
  EXPECT_EQ(out.substr(out.size() - 11), "/* tail */\n");
  Library M = readLibertyText(out, "written.lib");
  EXPECT_EQ(formatLiberty(M), out);
}

TEST(Writer, RefusesNumbersLibertyCannotHoldAndTablesOfTheWrongShape) {
  Library a = readLibertyFile(casePath("small.lib"));
  Library nan_lib = a;
  Table &t = *nan_lib.findCell("inv_a")->findPin("Y")->timings.at(0).cell_fall;
  t.values[4] = std::nan("");
  try {
    formatLiberty(nan_lib);
    ADD_FAILURE() << "no error for a NaN";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "cannot write library(wulk_small)/cell(inv_a)/pin(Y)/timing(related_pin A)/cell_fall values[1][1]: nan "
              "is not a finite number");
  }
  Library inf_lib = a;
  inf_lib.findCell("dff_b")->area = HUGE_VAL;
  try {
    formatLiberty(inf_lib);
    ADD_FAILURE() << "no error for an infinity";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()), "cannot write library(wulk_small)/cell(dff_b)/area: inf is not a finite number");
  }
  Library shape = a;
  shape.findCell("inv_a")->findPin("Y")->timings.at(0).rise_transition->values.pop_back();
  try {
    formatLiberty(shape);
    ADD_FAILURE() << "no error for a short table";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "cannot write library(wulk_small)/cell(inv_a)/pin(Y)/timing(related_pin A)/rise_transition: values has "
              "5 entries, index_1 has 2 and index_2 has 3");
  }
}

}  // namespace
