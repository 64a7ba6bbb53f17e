#include <gtest/gtest.h>

#include <string>

#include "liberty/LibertyIO.h"
#include "liberty/Reader.h"
#include "util/Error.h"

namespace {

using namespace wulk::liberty;

std::string casePath(const std::string &name) { return std::string(WULK_TESTS_DIR) + "/cases/liberty/" + name; }

std::string readError(const std::string &path) {
  try {
    readLibertyFile(path);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

std::string textError(const std::string &text) {
  try {
    readLibertyText(text, "mem.lib");
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "no error";
}

class SmallLibrary : public ::testing::Test {
 protected:
  static void SetUpTestSuite() { lib_ = new Library(readLibertyFile(casePath("small.lib"))); }
  static void TearDownTestSuite() {
    delete lib_;
    lib_ = nullptr;
  }
  static Library *lib_;
};
Library *SmallLibrary::lib_ = nullptr;

TEST_F(SmallLibrary, HeaderAttributesAndUnits) {
  const Library &L = *lib_;
  EXPECT_EQ(L.name, "wulk_small");
  EXPECT_EQ(L.loc.line, 3);
  EXPECT_EQ(L.delay_model.value_or(""), "table_lookup");
  ASSERT_TRUE(L.time_unit);
  EXPECT_EQ(L.time_unit->scale, 1.0);
  EXPECT_EQ(L.time_unit->suffix, "ns");
  EXPECT_DOUBLE_EQ(L.time_unit->si(), 1e-9);
  ASSERT_TRUE(L.leakage_power_unit);
  EXPECT_EQ(L.leakage_power_unit->suffix, "nW");
  EXPECT_DOUBLE_EQ(L.leakage_power_unit->si(), 1e-9);
  ASSERT_TRUE(L.capacitive_load_unit);
  EXPECT_EQ(L.capacitive_load_unit->scale, 1.0);
  EXPECT_EQ(L.capacitive_load_unit->suffix, "pf");
  EXPECT_DOUBLE_EQ(L.capacitive_load_unit->si(), 1e-12);
  EXPECT_DOUBLE_EQ(L.current_unit->si(), 1e-3);
  EXPECT_DOUBLE_EQ(L.pulling_resistance_unit->si(), 1e3);
  EXPECT_DOUBLE_EQ(L.voltage_unit->si(), 1.0);
  EXPECT_EQ(L.input_threshold_pct_rise.value_or(-1), 50.0);
  EXPECT_EQ(L.slew_lower_threshold_pct_fall.value_or(-1), 20.0);
  EXPECT_EQ(L.slew_upper_threshold_pct_rise.value_or(-1), 80.0);
  EXPECT_EQ(L.slew_derate_from_library.value_or(-1), 1.0);
  EXPECT_EQ(L.nom_voltage.value_or(-1), 1.5);
  EXPECT_EQ(L.default_operating_conditions.value_or(""), "typ");
  ASSERT_EQ(L.operating_conditions.size(), 1u);
  EXPECT_EQ(L.operating_conditions[0].name, "typ");
  EXPECT_EQ(L.operating_conditions[0].temperature.value_or(-1), 25.0);
  EXPECT_EQ(L.operating_conditions[0].tree_type.value_or(""), "balanced_tree");
  ASSERT_EQ(L.voltage_map.size(), 3u);
  EXPECT_EQ(L.voltage_map[0].first, "VDD");
  EXPECT_EQ(L.voltage_map[1].first, "VSS");
  EXPECT_EQ(L.voltage_map[2].first, "KVDD");
  EXPECT_EQ(L.voltageOf("KVDD").value_or(-1), 1.5);
  EXPECT_FALSE(L.voltageOf("nothing"));
}

TEST_F(SmallLibrary, TemplatesAndDriverWaveform) {
  const Library &L = *lib_;
  ASSERT_EQ(L.lu_table_templates.size(), 2u);
  EXPECT_EQ(L.lu_table_templates[0].name, "del_2_3");
  EXPECT_EQ(L.lu_table_templates[0].variable_2, "total_output_net_capacitance");
  EXPECT_EQ(L.lu_table_templates[0].index_2, (std::vector<double>{1, 2, 3}));
  ASSERT_EQ(L.normalized_driver_waveforms.size(), 1u);
  const auto &w = L.normalized_driver_waveforms[0];
  EXPECT_EQ(w.template_name, "del_2_3");
  EXPECT_EQ(w.driver_waveform_name.value_or(""), "ramp");
  EXPECT_EQ(w.table.index_1, (std::vector<double>{0.02, 0.4}));
  EXPECT_EQ(w.table.values, (std::vector<double>{0, 0.01, 0.02, 0, 0.2, 0.4}));
}

TEST_F(SmallLibrary, CellsPinsAndTables) {
  const Library &L = *lib_;
  ASSERT_EQ(L.cells.size(), 2u);
  const Cell *inv = L.findCell("inv_a");
  ASSERT_NE(inv, nullptr);
  EXPECT_EQ(inv->area.value_or(-1), 3.5);
  EXPECT_EQ(inv->cell_leakage_power.value_or(-1), 1.25e-3);
  ASSERT_EQ(inv->leakage_powers.size(), 2u);
  EXPECT_EQ(inv->leakage_powers[0].when.value_or(""), "A");
  EXPECT_EQ(inv->leakage_powers[0].related_pg_pin.value_or(""), "VDD");
  EXPECT_EQ(inv->leakage_powers[0].value, 0.0011);
  EXPECT_EQ(inv->leakage_powers[1].value, 1.4e-3);
  EXPECT_FALSE(inv->leakage_powers[1].related_pg_pin);
  ASSERT_EQ(inv->pg_pins.size(), 2u);
  EXPECT_EQ(inv->findPgPin("VDD")->pg_type.value_or(""), "primary_power");
  EXPECT_EQ(inv->findPgPin("VSS")->voltage_name.value_or(""), "VSS");
  const Pin *a = inv->findPin("A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->direction.value_or(""), "input");
  EXPECT_EQ(a->capacitance.value_or(-1), 0.0021);
  EXPECT_EQ(a->rise_capacitance.value_or(-1), 0.0022);
  EXPECT_EQ(a->fall_capacitance.value_or(-1), 0.002);
  EXPECT_EQ(a->related_power_pin.value_or(""), "VDD");
  ASSERT_EQ(a->extras.nodes.size(), 1u);
  EXPECT_EQ(a->extras.nodes[0].name, "internal_power");
  const Pin *y = inv->findPin("Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->function.value_or(""), "(!A)");
  EXPECT_EQ(y->power_down_function.value_or(""), "(!VDD+VSS)");
  EXPECT_EQ(y->max_capacitance.value_or(-1), 0.25);
  EXPECT_EQ(y->max_transition.value_or(-1), 1.2);
  ASSERT_EQ(y->timings.size(), 1u);
  const Timing &t = y->timings[0];
  EXPECT_EQ(t.related_pin, "A");
  EXPECT_EQ(t.timing_sense, TimingSense::negative_unate);
  EXPECT_EQ(t.timing_type.value_or(""), "combinational");
  ASSERT_TRUE(t.cell_rise && t.cell_fall && t.rise_transition && t.fall_transition);
  EXPECT_EQ(t.cell_rise->template_name, "del_2_3");
  EXPECT_EQ(t.cell_rise->index_1, (std::vector<double>{0.02, 0.4}));
  EXPECT_EQ(t.cell_rise->index_2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(t.cell_rise->at(1, 2), 0.31);
  EXPECT_EQ(t.cell_rise->at(0, 1), 0.052);
  EXPECT_EQ(t.cell_fall->at(1, 0), 0.061);
  EXPECT_EQ(t.cell_rise->loc.line, 102);
  // fall_transition names its template and gives no index: the template's index is used.
  EXPECT_EQ(t.fall_transition->index_1, (std::vector<double>{1, 2}));
  EXPECT_EQ(t.fall_transition->index_2, (std::vector<double>{1, 2, 3}));
  EXPECT_EQ(t.fall_transition->at(1, 2), 0.35);
}

TEST_F(SmallLibrary, OneDimensionalAndScalarTables) {
  const Cell *dff = lib_->findCell("dff_b");
  ASSERT_NE(dff, nullptr);
  const Pin *q = dff->findPin("Q");
  ASSERT_NE(q, nullptr);
  const Timing &t = q->timings.at(0);
  EXPECT_EQ(t.timing_sense, TimingSense::non_unate);
  ASSERT_TRUE(t.cell_rise);
  EXPECT_TRUE(t.cell_rise->index_1.empty());
  EXPECT_EQ(t.cell_rise->values, (std::vector<double>{0.2}));
  ASSERT_TRUE(t.cell_fall);
  EXPECT_EQ(t.cell_fall->index_1, (std::vector<double>{1, 2}));
  EXPECT_TRUE(t.cell_fall->index_2.empty());
  EXPECT_EQ(t.cell_fall->values, (std::vector<double>{0.18, 0.22}));
}

TEST_F(SmallLibrary, ExtrasKeptInFileOrderWithTheirPlace) {
  const Library &L = *lib_;
  ASSERT_EQ(L.extras.nodes.size(), 3u);
  EXPECT_EQ(L.extras.nodes[0].name, "define");
  EXPECT_EQ(L.extras.nodes[1].name, "technology");
  EXPECT_EQ(L.extras.nodes[2].name, "power_lut_template");
  ASSERT_EQ(L.extras.after.size(), 3u);
  EXPECT_EQ(L.extras.after[0], "");
  EXPECT_EQ(L.extras.after[1], "");
  EXPECT_EQ(L.extras.after[2], "lu_table_template(con_2)");
  const Cell *inv = L.findCell("inv_a");
  ASSERT_EQ(inv->extras.nodes.size(), 1u);
  EXPECT_EQ(inv->extras.nodes[0].name, "sim_note");
  EXPECT_EQ(inv->extras.after[0], "cell_leakage_power");
  const Cell *dff = L.findCell("dff_b");
  ASSERT_EQ(dff->extras.nodes.size(), 2u);
  EXPECT_EQ(dff->extras.nodes[0].name, "ff");
  EXPECT_EQ(dff->extras.after[0], "area");
  EXPECT_EQ(dff->extras.nodes[1].name, "statetable");
  EXPECT_EQ(dff->extras.after[1], "pin(Q)");
  const Timing &setup = dff->findPin("D")->timings.at(0);
  EXPECT_EQ(setup.timing_type.value_or(""), "setup_rising");
  ASSERT_EQ(setup.extras.nodes.size(), 1u);
  EXPECT_EQ(setup.extras.nodes[0].name, "rise_constraint");
  EXPECT_EQ(dff->findPin("CK")->extras.nodes.at(0).name, "clock");
}

TEST(Reader, ValuesRowLength) {
  std::string p = casePath("errors/values_row_length.lib");
  EXPECT_EQ(readError(p), "in " + p +
                              ", line 13, inside library(e3)/cell(c1)/pin(Y)/timing(related_pin A)/cell_rise: "
                              "values has 3 columns in row 3, index_2 has 4");
}

TEST(Reader, ValuesRowCount) {
  std::string p = casePath("errors/values_row_count.lib");
  EXPECT_EQ(readError(p), "in " + p +
                              ", line 9, inside library(e6)/cell(c1)/pin(Y)/timing(related_pin A)/rise_transition: "
                              "values has 2 rows, index_1 has 3");
}

TEST(Reader, NonNumberInValues) {
  std::string p = casePath("errors/values_not_number.lib");
  EXPECT_EQ(readError(p), "in " + p +
                              ", line 11, inside library(e4)/cell(c1)/pin(Y)/timing(related_pin A)/cell_fall: "
                              "values row 2, entry 2: 'x4' is not a number");
}

TEST(Reader, UnknownUnit) {
  std::string p = casePath("errors/unknown_unit.lib");
  EXPECT_EQ(readError(p), "in " + p +
                              ", line 5, inside library(e5): current_unit \"1parsec\": unknown unit 'parsec', "
                              "expected a multiple of A, as in 1mA");
}

TEST(Reader, UnitOfTheWrongKind) {
  EXPECT_EQ(textError("library (x) {\n  time_unit : \"1pf\";\n}\n"),
            "in mem.lib, line 2, inside library(x): time_unit \"1pf\": unknown unit 'pf', expected a multiple of s, as in 1ns");
  EXPECT_EQ(textError("library (x) {\n  capacitive_load_unit (1, ns);\n}\n"),
            "in mem.lib, line 2, inside library(x): capacitive_load_unit \"1, ns\": unknown unit 'ns', expected a multiple of F, as in 1pf");
}

TEST(Reader, EmptyAndMissingFiles) {
  std::string p = casePath("errors/empty.lib");
  EXPECT_EQ(readError(p), "in " + p + ", line 1: expected a library group, found end of file");
  std::string q = casePath("errors/no_such_file.lib");
  EXPECT_EQ(readError(q), "cannot read Liberty file " + q + ": no such file");
}

TEST(Reader, OtherModelErrors) {
  EXPECT_EQ(textError("library (x) {\n  cell (c) {\n    area : big;\n  }\n}\n"),
            "in mem.lib, line 3, inside library(x)/cell(c): area: expected a number, found 'big'");
  EXPECT_EQ(textError("library (x) {\n  cell (c) {\n    pin (Y) {\n      timing () {\n        related_pin : A;\n"
                      "        timing_sense : sideways;\n      }\n    }\n  }\n}\n"),
            "in mem.lib, line 6, inside library(x)/cell(c)/pin(Y)/timing(related_pin A): timing_sense 'sideways' "
            "is not positive_unate, negative_unate or non_unate");
  EXPECT_EQ(textError("library (x) {\n  cell (c) {\n    leakage_power () {\n      when : A;\n    }\n  }\n}\n"),
            "in mem.lib, line 3, inside library(x)/cell(c)/leakage_power: leakage_power has no value");
  EXPECT_EQ(textError("library (x) {\n  cell (c) {\n    pin (A) {\n      direction : sideways;\n    }\n  }\n}\n"),
            "in mem.lib, line 4, inside library(x)/cell(c)/pin(A): direction 'sideways' is not input, output, inout or "
            "internal");
  EXPECT_EQ(textError("cell (c) {\n}\n"), "in mem.lib, line 1: expected a library group, found cell");
  EXPECT_EQ(textError("library (x) {\n}\nlibrary (y) {\n}\n"),
            "in mem.lib, line 3: a second library group (the first is on line 1); one library per file");
  EXPECT_EQ(textError("library (x) {\n  cell (c) {\n    pin (Y) {\n      timing () {\n        related_pin : A;\n"
                      "        cell_rise (t) {\n          index_1(\"1, 2\");\n          values(\"1, 2, 3\");\n"
                      "        }\n      }\n    }\n  }\n}\n"),
            "in mem.lib, line 8, inside library(x)/cell(c)/pin(Y)/timing(related_pin A)/cell_rise: values has 3 "
            "entries, index_1 has 2");
}

TEST(Reader, TablesTheModelCannotHoldStayInExtras) {
  auto L = readLibertyText(
      "library (x) {\n  cell (c) {\n    pin (Y) {\n      timing () {\n        related_pin : A;\n"
      "        cell_rise (t3) {\n          index_1(\"1\");\n          index_2(\"1\");\n          index_3(\"1\");\n"
      "          values(\"1\");\n        }\n      }\n      timing () {\n        timing_type : three_state_disable;\n"
      "      }\n    }\n    pin (P, Q) {\n    }\n  }\n}\n",
      "mem.lib");
  const Cell &c = L.cells.at(0);
  const Pin &y = c.pins.at(0);
  ASSERT_EQ(y.timings.size(), 1u);
  EXPECT_FALSE(y.timings[0].cell_rise);
  ASSERT_EQ(y.timings[0].extras.nodes.size(), 1u);
  EXPECT_EQ(y.timings[0].extras.nodes[0].name, "cell_rise");
  ASSERT_EQ(y.extras.nodes.size(), 1u);
  EXPECT_EQ(y.extras.nodes[0].name, "timing");
  ASSERT_EQ(c.pins.size(), 1u);
  ASSERT_EQ(c.extras.nodes.size(), 1u);
  EXPECT_EQ(c.extras.nodes[0].values.size(), 2u);
}

TEST(Reader, SecondTypedAttributeIsKeptAsExtra) {
  auto L = readLibertyText("library (x) {\n  cell (c) {\n    area : 1;\n    area : 2;\n  }\n}\n", "mem.lib");
  EXPECT_EQ(L.cells.at(0).area.value_or(-1), 1.0);
  ASSERT_EQ(L.cells.at(0).extras.nodes.size(), 1u);
  EXPECT_EQ(L.cells.at(0).extras.nodes[0].values.at(0).text, "2");
}

TEST(Reader, NumberLists) {
  std::vector<double> v;
  std::string bad;
  EXPECT_TRUE(Reader::parseNumberList(" 0.01, 2e-3 ,-4  5", v, bad));
  EXPECT_EQ(v, (std::vector<double>{0.01, 2e-3, -4, 5}));
  v.clear();
  EXPECT_FALSE(Reader::parseNumberList("1, 2x, 3", v, bad));
  EXPECT_EQ(bad, "2x");
}

TEST(Reader, ToleratedInputsReadIntoTheModel) {
  auto a = readLibertyFile(casePath("tolerance/semicolon_before_brace.lib"));
  EXPECT_EQ(a.findCell("c1")->area.value_or(-1), 2.5);
  EXPECT_EQ(a.findCell("c2")->findPin("A")->capacitance.value_or(-1), 0.001);
  auto b = readLibertyFile(casePath("tolerance/semicolon_at_line_end.lib"));
  EXPECT_EQ(b.capacitive_load_unit->suffix, "pf");
  EXPECT_EQ(b.findCell("c1")->findPin("A")->direction.value_or(""), "input");
  auto c = readLibertyFile(casePath("tolerance/semicolon_after_brace.lib"));
  EXPECT_EQ(c.findCell("c1")->pins.size(), 1u);
  auto d = readLibertyFile(casePath("tolerance/line_comments.lib"));
  EXPECT_EQ(d.time_unit->suffix, "ns");
  EXPECT_EQ(d.findCell("c1")->area.value_or(-1), 2.5);
}

}  // namespace
