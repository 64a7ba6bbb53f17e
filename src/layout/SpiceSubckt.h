#pragma once
/// @file SpiceSubckt.h
/// @brief Reads one `.subckt` of a SPICE netlist (Magic's ext2spice output or the kit's cell netlist).

#include <map>
#include <string>
#include <vector>

#include "layout/SpiceCapacitor.h"
#include "layout/SpiceInstance.h"
#include "layout/SpiceResistor.h"

namespace wulk::layout {

/// @brief One subcircuit: its port list in order, its device instances, resistors and capacitors.
class SpiceSubckt {
 public:
  /// @brief Parses the subcircuit named `cell` out of `text` (read from `path`, used in messages).
  /// Throws wulk::Error "in PATH, line N: ..." on an element it does not read (only X, M, R and C
  /// elements are accepted inside the subcircuit), a bad number, a missing `.ends`, and
  /// "in PATH: no .subckt CELL" when the cell is absent or defined twice.
  static SpiceSubckt parse(const std::string &text, const std::string &path, const std::string &cell);
  /// @brief Reads the file and parses the subcircuit `cell` from it.
  static SpiceSubckt read(const std::string &path, const std::string &cell);
  /// @brief The lines from `.subckt cell` to its `.ends`, unchanged, with a final newline. Throws
  /// wulk::Error naming the path when the cell is absent, defined twice or not closed.
  static std::string cut(const std::string &text, const std::string &path, const std::string &cell);

  /// @brief A SPICE number with an optional scale suffix (f p n u m k meg g t mil) and trailing unit
  /// letters: "840000u" -> 0.84, "0.10015f" -> 1.0015e-16. Throws wulk::Error naming `where`.
  static double number(const std::string &token, const std::string &where);

  /// @brief Sum of capacitance on each net in farad; every capacitor counts on both of its nets.
  std::map<std::string, double> capacitanceByNet() const;
  /// @brief Sum of all capacitor values in farad (each capacitor once).
  double totalCapacitance() const;

  std::string name;
  std::vector<std::string> ports;
  std::vector<SpiceInstance> instances;
  std::vector<SpiceResistor> resistors;
  std::vector<SpiceCapacitor> capacitors;
  std::string path;
  int line = 0;  ///< line of the `.subckt` card
};

}  // namespace wulk::layout
