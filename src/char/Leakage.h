#pragma once
/// @file Leakage.h
/// @brief Leakage power of a cell in every input state, from ONE ngspice `op` session.

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/CellNetlist.h"
#include "char/CharSetup.h"

namespace wulk::characterisation {

/// @brief One input state's DC currents and leakage power.
///
/// Sign convention: ngspice's branch current i(V) of a voltage source V flows from its + node
/// through the source to its - node (here ground). A supply feeding the cell therefore has i < 0,
/// and the power it delivers is -V*i (positive).
struct LeakageState {
  std::string when;                                  ///< Liberty when string, e.g. "!A"
  std::map<std::string, int> inputs;                 ///< input pin -> 0/1
  std::map<std::string, double> pg_pin_current_A;    ///< ngspice branch current of each pg_pin source
  std::map<std::string, double> pg_pin_power_W;      ///< -V*i of each pg_pin source
  std::map<std::string, double> input_current_A;     ///< branch current of each input source
  double input_power_W = 0.0;                        ///< sum of -V*i of the input sources (not in total)
  double total_W = 0.0;                              ///< sum of pg_pin_power_W
  double kcl_sum_A = 0.0;                            ///< sum of all source currents of this copy (should be ~0)
  double kcl_largest_A = 0.0;                        ///< largest |current| of this copy, to judge kcl_sum_A
};

/// @brief Leakage of every input state of one cell.
struct LeakageResult {
  std::string cell;
  double gmin_S = 0.0, abstol_A = 0.0, temperature_C = 0.0;
  std::vector<LeakageState> states;                  ///< input values counted up in binary, first input most significant
  std::string circuit_path, control_path, output_path;
};

/// @brief All 2^n input states of `cell` in one session: a copy per state with its own sources,
/// one `op`, each source's current written with wrdata. Throws wulk::Error on any failure, and when
/// a state's total leakage is below zero by more than setup.leakage_floor_W (checkStateTotal).
LeakageResult characteriseLeakage(const CharSetup &setup, const CellNetlist &cell);

/// @brief Throws wulk::Error naming `origin`, the cell, the state and the value when `s.total_W` is
/// not finite, is below -floor_W, or is below zero with floor_W unset; and when floor_W is not a
/// finite number >= 0. A leakage power below zero beyond the solver's floor is no measurement: a
/// supply's current entered the sum with the wrong sign, or the operating point is wrong.
void checkStateTotal(const std::string &cell, const LeakageState &s, const std::optional<double> &floor_W,
                     const std::string &origin);

/// @brief The subcircuit text `text` (read from `origin`) with every resistor inside one net shorted,
/// for the DC operating point of the leakage deck. A resistor is inside one net when its two nodes
/// are that net's name or its name with a ".t<k>" / ".n<k>" suffix, as Magic's extresist names the
/// pieces of a wire; its nodes become one, named after the net when the net's own node is among
/// them. Other resistors (between two nets) are kept. A capacitor whose two nodes become one is left
/// out (open at DC either way). `shorted` receives the number of resistors shorted. Throws
/// wulk::Error "in FILE, line N: ..." for a resistor line with fewer than two nodes.
///
/// Why: at -40 degC a node between two series pfets that are both off has only the junctions' gmin and fA channel leakage, about 1e-15 S, to the rest of the
/// circuit, while its two pieces are joined by a 41 ohm wire (0.024 S). Stored as 0.024 + 1e-15 in
/// a double, the small conductance keeps only two or three digits, the Newton step on that node is
/// that noisy, and ngspice's op then failed (NaN node voltages with Sparse, gmin and source stepping
/// failing). The wires carry only leakage at DC (fA to pA through at most a few kOhm: below 1e-8 V).
std::string shortNetResistors(const std::string &text, const std::string &origin, int &shorted);

/// @brief The input states of `inputs` in the order characteriseLeakage uses.
std::vector<std::map<std::string, int>> inputStates(const std::vector<std::string> &inputs);

}  // namespace wulk::characterisation
