#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

#include "spice/ModelDeck.h"
#include "util/Error.h"
#include "util/Process.h"

namespace {

using wulk::spice::ModelDeck;
using wulk::spice::ModelDeckRequest;

// The fake kit of tests/cases/spice/modeldeck (no ngspice run: these tests read and write text).
std::string kit() { return std::string(WULK_TESTS_DIR) + "/cases/spice/modeldeck"; }
std::string kitFile(const std::string &name) { return kit() + "/" + name; }

std::string outPath(const std::string &name) {
  std::string leaf = std::string("model_deck_") + ::testing::UnitTest::GetInstance()->current_test_info()->name() + "_" + name;
  return (std::filesystem::path(::testing::TempDir()) / leaf).lexically_normal().string();
}

std::string replaceAll(std::string s, const std::string &from, const std::string &to) {
  for (std::size_t p = s.find(from); p != std::string::npos; p = s.find(from, p + to.size())) s.replace(p, from.size(), to);
  return s;
}

// The error message of a write, or "" when it succeeded.
std::string writeError(const ModelDeckRequest &r) {
  try {
    ModelDeck::write(r);
  } catch (const wulk::Error &e) {
    return e.what();
  }
  return "";
}

using Strings = std::vector<std::string>;

TEST(ModelDeck, TakesNeededFilesAndStatementsInKitOrder) {
  ModelDeckRequest r{kitFile("kit.lib.spice"), "tt", {kitFile("cell.spice"), kitFile("cell_ext.spice")},
                     outPath("tt.lib")};
  ModelDeck d = ModelDeck::write(r);
  EXPECT_EQ(d.section, "TT");  // spelt as in the kit
  EXPECT_EQ(d.devices, (Strings{"dfast", "nfet_wrap", "Pfet_Hvt", "res_poly"}));
  EXPECT_EQ(d.files_included,
            (Strings{kitFile("params/deep.spice"), kitFile("params/base.spice"), kitFile("models/nfet_wrap.spice"),
                     kitFile("models/nfet_core.spice"), kitFile("models/nfet_bins.spice"), kitFile("models/pfet.spice"),
                     kitFile("models/res.spice"), kitFile("extra.lib.spice") + " diode_tt"}));
  EXPECT_EQ(d.files_copied_from, (Strings{kitFile("kit.lib.spice"), kitFile("corners/tt.spice"), kitFile("extra.lib.spice")}));
  EXPECT_EQ(d.files_left_out, (Strings{kitFile("models/unused_fet.spice"), kitFile("big_unused.spice")}));
  // The whole deck against the expected text, the kit folder written as @KIT@.
  std::string expected = replaceAll(wulk::readFile(kitFile("expected_tt.lib")), "@KIT@", kit());
  std::string got = wulk::readFile(d.path);
  EXPECT_EQ(got, expected) << "written: " << d.path << "\nexpected: " << kitFile("expected_tt.lib");
}

TEST(ModelDeck, OtherSectionTakesItsOwnStatements) {
  ModelDeckRequest r{kitFile("kit.lib.spice"), "FF", {kitFile("cell_p.spice")}, outPath("ff.lib")};
  ModelDeck d = ModelDeck::write(r);
  EXPECT_EQ(d.section, "ff");
  EXPECT_EQ(d.devices, (Strings{"pfet_hvt"}));
  EXPECT_EQ(d.files_included, (Strings{kitFile("models/pfet.spice")}));
  EXPECT_EQ(d.files_left_out, Strings{});
  std::string got = wulk::readFile(d.path);
  std::string body = "* " + kitFile("kit.lib.spice") + ", line 17\n.param Mc_Switch=0\n* " + kitFile("corners/ff.spice") +
                     ", line 2\n.option scale=1.0u\n* " + kitFile("corners/ff.spice") + ", line 3\n.include \"" +
                     kitFile("models/pfet.spice") + "\"\n.endl ff\n";
  ASSERT_GE(got.size(), body.size());
  EXPECT_EQ(got.substr(got.size() - body.size()), body) << got;
  EXPECT_NE(got.find("\n.lib ff\n"), std::string::npos) << got;
}

TEST(ModelDeck, DeviceNotInSectionIsAnErrorNamingDeviceNetlistKitAndSection) {
  ModelDeckRequest r{kitFile("kit.lib.spice"), "tt", {kitFile("cell.spice"), kitFile("bad_device.spice")},
                     outPath("bad.lib")};
  EXPECT_EQ(writeError(r), "device 'nfet_missing' (in " + kitFile("bad_device.spice") +
                               ", line 3) is not defined in section 'tt' of " + kitFile("kit.lib.spice"));
  EXPECT_FALSE(std::filesystem::exists(r.out_path));
}

TEST(ModelDeck, DeviceOfAnotherSectionOnlyIsAnError) {
  // res_poly is defined in section extra_tt, which section ff does not load.
  ModelDeckRequest r{kitFile("kit.lib.spice"), "ff", {kitFile("cell.spice")}, outPath("ff_bad.lib")};
  EXPECT_EQ(writeError(r), "device 'nfet_wrap' (in " + kitFile("cell.spice") +
                               ", line 3) is not defined in section 'ff' of " + kitFile("kit.lib.spice"));
}

TEST(ModelDeck, MissingIncludedFileIsAnErrorWithFileAndLine) {
  ModelDeckRequest r{kitFile("kit_missing_include.lib.spice"), "tt", {kitFile("cell.spice")}, outPath("noinc.lib")};
  EXPECT_EQ(writeError(r), "in " + kitFile("kit_missing_include.lib.spice") + ", line 4: included file '" +
                               kitFile("no_such_file.spice") + "' not found");
}

TEST(ModelDeck, UnknownSectionIsAnErrorListingTheSections) {
  ModelDeckRequest r{kitFile("kit.lib.spice"), "ss", {kitFile("cell.spice")}, outPath("ss.lib")};
  EXPECT_EQ(writeError(r), "section 'ss' not found in " + kitFile("kit.lib.spice") + " (its sections: TT, ff)");
}

TEST(ModelDeck, MissingLibraryFileAndNoNetlistsAreErrors) {
  ModelDeckRequest r{kitFile("no_such.lib.spice"), "tt", {kitFile("cell.spice")}, outPath("nolib.lib")};
  EXPECT_EQ(writeError(r), "model library file '" + kitFile("no_such.lib.spice") + "' not found");
  ModelDeckRequest n{kitFile("kit.lib.spice"), "tt", {}, outPath("nonet.lib")};
  EXPECT_EQ(writeError(n), "model deck for section 'tt' of " + kitFile("kit.lib.spice") + ": no netlists given");
}

TEST(ModelDeck, MissingNetlistIsAnErrorNamingIt) {
  ModelDeckRequest r{kitFile("kit.lib.spice"), "tt", {kitFile("no_such_netlist.spice")}, outPath("nonet.lib")};
  std::string m = writeError(r);
  EXPECT_NE(m.find(kitFile("no_such_netlist.spice")), std::string::npos) << m;
}

TEST(ModelDeck, LineItDoesNotReadIsAnErrorWithFileAndLine) {
  std::string dir = outPath("kit");
  wulk::writeFile(dir + "/lib.spice", "* test\n.lib tt\n.param a=1\n.if (a == 1)\n.endif\n.endl tt\n");
  wulk::writeFile(dir + "/cell.spice", ".subckt c a b\nR1 a b 1k\n.ends\n");
  ModelDeckRequest r{dir + "/lib.spice", "tt", {dir + "/cell.spice"}, dir + "/out.lib"};
  EXPECT_EQ(writeError(r), "in " + dir + "/lib.spice, line 4: '.if' is not read by the model deck");
}

TEST(ModelDeck, SubcktWithoutEndsAndStrayContinuationAreErrors) {
  std::string dir = outPath("kit");
  wulk::writeFile(dir + "/lib.spice", ".lib tt\n.include \"m.spice\"\n.endl tt\n");
  wulk::writeFile(dir + "/m.spice", "* model\n.subckt dev d s\nR1 d s 1k\n");
  wulk::writeFile(dir + "/cell.spice", "X1 a b dev\n");
  ModelDeckRequest r{dir + "/lib.spice", "tt", {dir + "/cell.spice"}, dir + "/out.lib"};
  EXPECT_EQ(writeError(r), "in " + dir + "/m.spice, line 2: .subckt dev has no .ends");
  wulk::writeFile(dir + "/m.spice", "* model\n+ level=1\n");
  EXPECT_EQ(writeError(r), "in " + dir + "/m.spice, line 2: continuation line '+' with no statement before it");
}

TEST(ModelDeck, KitSubcktUsingAnUndefinedDeviceIsAnErrorWithFileAndLine) {
  std::string dir = outPath("kit");
  wulk::writeFile(dir + "/lib.spice", ".lib tt\n.include \"m.spice\"\n.endl tt\n");
  wulk::writeFile(dir + "/m.spice", ".subckt dev d s\nM1 d d s s nomodel w=1\n.ends\n");
  wulk::writeFile(dir + "/cell.spice", "X1 a b dev\n");
  ModelDeckRequest r{dir + "/lib.spice", "tt", {dir + "/cell.spice"}, dir + "/out.lib"};
  EXPECT_EQ(writeError(r), "in " + dir + "/m.spice, line 2: device 'nomodel' is not defined in section 'tt' of " + dir +
                               "/lib.spice");
}

TEST(ModelDeck, LocalModelOfASubcktNeedsNoGlobalDefinition) {
  // A model inside a .subckt (binned, as in the kit's combined set) serves that subckt alone.
  std::string dir = outPath("kit");
  wulk::writeFile(dir + "/lib.spice", ".lib tt\n.include \"m.spice\"\n.include \"other.spice\"\n.endl tt\n");
  wulk::writeFile(dir + "/m.spice", ".subckt dev d s\nM1 d d s s inner w=1\n.model inner.0 nmos level=1\n.ends\n");
  wulk::writeFile(dir + "/other.spice", ".model inner nmos level=1\n");
  wulk::writeFile(dir + "/cell.spice", "X1 a b dev\n");
  ModelDeckRequest r{dir + "/lib.spice", "tt", {dir + "/cell.spice"}, dir + "/out.lib"};
  ModelDeck d = ModelDeck::write(r);
  EXPECT_EQ(d.files_included, (Strings{dir + "/m.spice"}));
  EXPECT_EQ(d.files_left_out, (Strings{dir + "/other.spice"}));
}

TEST(ModelDeck, NetlistIncludingAFileIsAnError) {
  std::string dir = outPath("kit");
  wulk::writeFile(dir + "/cell.spice", "* cell\n.include \"other.spice\"\n");
  ModelDeckRequest r{kitFile("kit.lib.spice"), "tt", {dir + "/cell.spice"}, dir + "/out.lib"};
  EXPECT_EQ(writeError(r), "in " + dir + "/cell.spice, line 2: the netlist loads another file; give that file as a netlist of its own");
}

}  // namespace
