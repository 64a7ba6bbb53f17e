#include "sta/CellClasses.h"

#include <gtest/gtest.h>

#include "liberty/LibertyIO.h"
#include "util/Error.h"

namespace {

using wulk::sta::CellClasses;

const std::string kCases = std::string(WULK_TESTS_DIR) + "/cases/yosys/";

// A library of cells with pins only: enough for classes.
wulk::liberty::Library lib(const std::string &cells) {
  return wulk::liberty::readLibertyText("library (t) {\n" + cells + "}\n", "t.lib");
}

std::string cell(const std::string &name, const std::string &function, const std::string &extra = "") {
  return "  cell (" + name + ") {\n" + extra + "    pin (A) { direction : input; }\n    pin (B) { direction : input; }\n" +
         "    pin (X) { direction : output; function : \"" + function + "\"; }\n  }\n";
}

TEST(CellClasses, FiveCellsOfTheTestLibraryMakeFourClasses) {
  auto classes = CellClasses::of(wulk::liberty::readLibertyFile(kCases + "wulk_yosys_test.lib"));
  ASSERT_EQ(classes.size(), 4u);
  EXPECT_EQ(classes[0].function, "(A)");
  EXPECT_EQ(classes[1].function, "(!A)");
  EXPECT_EQ(classes[2].function, "(!SLEEP&A)");
  EXPECT_EQ(classes[2].cells, (std::vector<std::string>{"sky130_fd_sc_hd__lpflow_inputiso0p_1",
                                                         "sky130_fd_sc_hd__lpflow_isobufsrc_1"}));
  EXPECT_EQ(classes[2].inputs, (std::vector<std::string>{"A", "SLEEP"}));
  EXPECT_EQ(classes[2].table.str(), "0100");
  EXPECT_EQ(classes[3].function, "(A) | (SLEEP)");
  EXPECT_EQ(classes[3].table.str(), "0111");
}

TEST(CellClasses, ThreeCellsOfTwoFunctionsMakeTwoClasses) {
  auto classes = CellClasses::of(wulk::liberty::readLibertyFile(kCases + "wulk_yosys_test_two_classes.lib"));
  ASSERT_EQ(classes.size(), 2u);
  EXPECT_EQ(CellClasses::describe(classes),
            "(!A) (sky130_fd_sc_hd__lpflow_clkinvkapwr_1); (!SLEEP&A) (sky130_fd_sc_hd__lpflow_inputiso0p_1, "
            "sky130_fd_sc_hd__lpflow_isobufsrc_1)");
}

TEST(CellClasses, TheSameFunctionWithItsPinsSwappedIsAnotherClass) {
  // As ABC's read_lib forms classes: the truth table over the pins in the Liberty's order.
  auto classes = CellClasses::of(lib(cell("p", "A&!B") + cell("q", "!A&B") + cell("r", "!B A")));
  ASSERT_EQ(classes.size(), 2u);
  EXPECT_EQ(classes[0].cells, (std::vector<std::string>{"p", "r"}));
  EXPECT_EQ(classes[1].cells, (std::vector<std::string>{"q"}));
}

TEST(CellClasses, CellsWithStateOrWithoutOneFunctionalOutputAreInNoClass) {
  std::string text = cell("plain", "A|B") + cell("dont", "A&B", "    dont_use : true;\n") +
                     cell("flop", "A^B", "    ff (IQ, IQN) { clocked_on : \"A\"; next_state : \"B\"; }\n") +
                     "  cell (two) {\n    pin (A) { direction : input; }\n"
                     "    pin (X) { direction : output; function : \"A\"; }\n"
                     "    pin (Y) { direction : output; function : \"!A\"; }\n  }\n"
                     "  cell (nofunction) {\n    pin (A) { direction : input; }\n"
                     "    pin (X) { direction : output; }\n  }\n"
                     "  cell (tri) {\n    pin (A) { direction : input; }\n"
                     "    pin (X) { direction : output; function : \"A\"; three_state : \"!A\"; }\n  }\n"
                     "  cell (tie) {\n    pin (X) { direction : output; function : \"1\"; }\n  }\n";
  auto classes = CellClasses::of(lib(text));
  ASSERT_EQ(classes.size(), 1u);
  EXPECT_EQ(classes[0].cells, (std::vector<std::string>{"plain"}));
}

TEST(CellClasses, AFunctionNamingAnotherPinIsAnErrorWithFileLineCellAndPin) {
  try {
    CellClasses::of(lib(cell("p", "A&C")));
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_EQ(std::string(e.what()),
              "in t.lib, line 5, cell(p)/pin(X): function \"A&C\" names C, which is not an input pin of the cell");
  }
}

TEST(CellClasses, AFunctionThatDoesNotParseIsAnErrorWithFileLineCellAndPin) {
  try {
    CellClasses::of(lib(cell("p", "A&(B")));
    FAIL() << "no error";
  } catch (const wulk::Error &e) {
    EXPECT_NE(std::string(e.what()).find("in t.lib, line 5, cell(p)/pin(X): function \"A&(B\""), std::string::npos)
        << e.what();
  }
}

}  // namespace
