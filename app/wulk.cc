/// @file wulk.cc
/// @brief The `wulk` command: one entry per subcommand, each implemented in src/.

#include <cstring>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include "cli/SpefCommand.h"
#include "cli/StaCheckCommand.h"
#include "cli/StaLeakageCommand.h"
#include "cli/StaSpecCheckCommand.h"
#include "cli/TimedPathCommand.h"
#include "cli/YosysCheckCommand.h"
#include "cli/ExtractCommand.h"
#include "cli/LvsCommand.h"
#include "cli/GateCommand.h"
#include "cli/UnmetCommand.h"
#include "cli/ParseTimeCommand.h"
#include "cli/LibertyRoundtripCommand.h"
#include "cli/LibertyCompareCommand.h"
#include "cli/CharCommand.h"
#include "cli/CheckCommand.h"
#include "cli/RunCommand.h"
#include "cli/VddCommand.h"
#include "util/Error.h"

namespace {

struct Command {
  const char *name;
  const char *brief;
  int (*run)(const std::vector<std::string> &args);
};

// Subcommands are added here as modules provide them.
const Command kCommands[] = {
    {"run", "the main job: characterise the spec's cells at its corner, write the Liberty and the report", cmdRun},
    {"vdd", "the VDD sweep: characterise at the spec's sample voltages, fit against VDD, write the library at the target voltage", cmdVdd},
    {"check", "judges one gate (kit-median, unseen, leakage, self-check, sta-leakage, sample) on a run folder", cmdCheck},
    {"timed-path", "gate e: path delay of a cell chain, OpenSTA against ngspice", cmdTimedPath},
    {"sta-leakage", "OpenSTA report_power leakage (W) of one cell instance held in one state", cmdStaLeakage},
    {"yosys-check", "gate b: Yosys maps a small design onto the Liberty's cells with ABC and proves it equivalent; OpenSTA reads it", cmdYosysCheck},
    {"sta-spec-check", "check 6: SDC, derates, limit, wire RC of a timed-path run against the spec", cmdStaSpecCheck},
    {"spef", "writes the SPEF (and Verilog) of the timed path's chain from the specification", cmdSpef},
    {"sta-check", "gate a: OpenSTA reads Liberty, Verilog, SPEF, SDF without a word", cmdStaCheck},
    {"extract", "Magic extraction of a cell layout: netlists with and without parasitics, area", cmdExtract},
    {"lvs", "Netgen LVS of an extracted cell against the kit schematic; PASS or FAIL with reasons", cmdLvs},
    {"gate", "judges measured figures (JSON) with an accuracy gate: PASS 0, FAIL 3", cmdGate},
    {"unmet", "prints the unmet list: spec/unmet.json and the rows saved in a run folder", cmdUnmet},
    {"parse-time", "wall time to read a Liberty file: Wulk, OpenSTA and Yosys, with verdicts", cmdParseTime},
    {"liberty-roundtrip", "read, write and re-read a Liberty file; PASS when the models are equal", cmdLibertyRoundtrip},
    {"liberty-compare", "lists the differences of two Liberty files, with tolerances per kind of number", cmdLibertyCompare},
    {"char", "ngspice characterisation of cells: leakage, NLDM, pin capacitance, compared with the kit", cmdChar},
    {nullptr, nullptr, nullptr},
};

int usage() {
  std::cerr << "usage: wulk <command> [options]\n\ncommands:\n";
  for (const auto &c : kCommands)
    if (c.name) std::cerr << "  " << c.name << "  " << c.brief << "\n";
  return 2;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) return usage();
  std::string name = argv[1];
  std::vector<std::string> args(argv + 2, argv + argc);
  for (const auto &c : kCommands) {
    if (c.name && name == c.name) {
      try {
        return c.run(args);
      } catch (const wulk::Error &e) {
        std::cerr << "wulk " << name << ": error: " << e.what() << "\n";
        return 1;
      } catch (const std::exception &e) {
        // Not one of Wulk's own errors (a file system or conversion failure): still a clear message
        // and exit 1, never an abort.
        std::cerr << "wulk " << name << ": error: " << e.what() << "\n";
        return 1;
      }
    }
  }
  std::cerr << "wulk: unknown command '" << name << "'\n";
  return usage();
}
