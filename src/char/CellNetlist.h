#pragma once
/// @file CellNetlist.h
/// @brief A cell's SPICE subcircuit and what characterisation needs to know about its pins.

#include <string>
#include <vector>

namespace wulk::characterisation {

/// @brief One cell's netlist: the file holding its .subckt, the port order and the pin roles.
struct CellNetlist {
  std::string path;                    ///< SPICE file holding `.subckt <subckt> ...`
  std::string subckt;
  std::vector<std::string> ports;      ///< in .subckt order
  std::vector<std::string> inputs;     ///< input pins
  std::string output;                  ///< output pin
  std::string function;                ///< Liberty function of the output, e.g. "(!A)"
  std::vector<std::string> pg_pins;    ///< ports that are supplies (each gets its own source)

  /// @brief Reads the port order of `subckt` from `path` (with '+' continuation lines) and checks
  /// that every input, the output and every pg_pin is a port and every port has a role. Throws
  /// wulk::Error naming the file and line.
  static CellNetlist fromSpice(const std::string &path, const std::string &subckt,
                               const std::vector<std::string> &inputs, const std::string &output,
                               const std::string &function, const std::vector<std::string> &pg_pins);

  /// @brief Writes only this cell's subcircuit (from .subckt to .ends) to `dest`, so a deck need
  /// not include a whole library file. Returns `dest`.
  std::string extractTo(const std::string &dest) const;
};

}  // namespace wulk::characterisation
