#pragma once
/// @file YosysMapCheck.h
/// @brief Gate b: Yosys maps a small design onto the Liberty's cells with ABC, proves the mapped
/// netlist equivalent to the design, and OpenSTA reads it with the Liberty without a word (gate a).

#include <map>
#include <string>
#include <vector>

#include "sta/AsciiAiger.h"
#include "sta/CellClasses.h"
#include "sta/StaLogVerdict.h"

namespace wulk::sta {

/// @brief The inputs of gate b.
struct YosysMapInputs {
  std::string liberty;
  std::string design;   ///< Verilog of the design
  std::string top;      ///< its top module
  /// A netlist mapped elsewhere to judge instead of mapping the design; empty: map with ABC.
  std::string mapped;
  std::string run_dir;
};

/// @brief One cell class of the Liberty and what the design and the mapped netlist make of it.
struct ClassUse {
  CellClass cls;
  std::vector<std::string> fits;   ///< design output bits that are the class's function of their inputs
  int instances = 0;               ///< instances of the class's cells in the mapped netlist
};

/// @brief The verdict, the cells counted in the mapped netlist, the classes and the netlist's path.
struct YosysMapResult {
  LogVerdict verdict;
  std::map<std::string, int> cells;   ///< instantiated cell -> count
  std::vector<ClassUse> classes;
  std::string mapped;
};

/// @brief Gate b. Before Yosys runs, the Liberty's cell classes are counted (CellClasses); fewer
/// than ABC's three is an error, and a timing table of another size than its lu_table_template
/// fails the gate (judgeTableShapes). Yosys then maps the design (tcl/yosys/map_abc.ys.tpl: synth,
/// abc -liberty, stat -liberty) and proves the mapped netlist, with each cell's function read from
/// the Liberty, equivalent to the design (tcl/yosys/prove_equiv.ys.tpl: miter and sat -prove).
/// The gate fails on a Yosys crash, a non-zero exit, an ERROR or warning line (but ABC's "The
/// network is combinational"), a proof that does not end in SUCCESS, an assign left in the mapped
/// netlist, a cell that is not in the Liberty, a class whose function is that of some output bit
/// of the design but none of whose cells is instantiated, or a failed gate a on the Liberty and
/// the mapped netlist.
class YosysMapCheck {
 public:
  /// @brief Runs the gate; throws wulk::Error when the Liberty does not read, has fewer than
  /// CellClasses::kAbcMinClasses cell classes, or yosys cannot be started.
  static YosysMapResult run(const YosysMapInputs &in);
  /// @brief Instances per cell type in a structural Verilog netlist as write_verilog writes it
  /// ("CELL NAME (" at the start of a statement); "assign" statements count under "assign".
  static std::map<std::string, int> countInstances(const std::string &verilog);
  /// @brief Fails on a timing table (cell_rise, cell_fall, rise_transition, fall_transition) whose
  /// index_1 or index_2 has another number of entries than the same index of the lu_table_template
  /// it names: ABC's Liberty reader stops on an assertion there (its table scan requires equal
  /// sizes), with nothing in Yosys's log that names the table. Names file, line and item.
  static LogVerdict judgeTableShapes(const liberty::Library &lib);
  /// @brief The verdict on one Yosys log (exit, crash, error and warning lines).
  static LogVerdict judgeLog(const ProcessResult &how, const std::string &log);
  /// @brief The line that Yosys's `sat -prove` prints when no input makes the miter's outputs differ.
  static constexpr const char *kProofSuccess = "SAT proof finished - no model found: SUCCESS!";
  /// @brief The line it prints when it found input values that make them differ.
  static constexpr const char *kProofFailure = "SAT proof finished - model found: FAIL!";
  /// @brief The verdict on the proof's Yosys log: judgeLog's, then a pass only with kProofSuccess
  /// in it; kProofFailure (a counterexample) fails first.
  static LogVerdict judgeProof(const ProcessResult &how, const std::string &log);
  /// @brief Per class: the output bits of the design that are the class's function of the inputs
  /// they depend on, in some order of the class's pins, and the class's instances in `cells`.
  /// Classes of more than TruthTable::kMaxPermutedInputs pins, and bits that more than
  /// kMaxReachingInputs inputs of the design reach, fit nothing.
  static constexpr int kMaxReachingInputs = 16;
  static std::vector<ClassUse> classUse(const std::vector<CellClass> &classes, const AsciiAiger &design,
                                        const std::map<std::string, int> &cells);
};

}  // namespace wulk::sta
