#pragma once
/// @file SpiceSubcktWriter.h
/// @brief Writes a SpiceSubckt back as SPICE text that ngspice, Netgen and SpiceSubckt read.

#include <string>
#include <vector>

#include "layout/SpiceSubckt.h"

namespace wulk::layout {

/// @brief Writes one subcircuit: comment lines, the `.subckt` card, devices, resistors, capacitors
/// and `.ends`.
class SpiceSubcktWriter {
 public:
  /// @brief The text of `s`, each line of `comments` written first as a `*` line. Devices keep their
  /// element name, nodes, model and parameters as written (parameters in name order); resistors are
  /// written in ohm and capacitors in fF ("0.0655f"), each with 9 significant digits.
  static std::string text(const SpiceSubckt &s, const std::vector<std::string> &comments = {});
  /// @brief Writes text(s, comments) to `path`; throws wulk::Error when it cannot.
  static void write(const SpiceSubckt &s, const std::string &path, const std::vector<std::string> &comments = {});
};

}  // namespace wulk::layout
