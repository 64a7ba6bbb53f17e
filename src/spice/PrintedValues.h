#pragma once
/// @file PrintedValues.h
/// @brief The values ngspice's `print` wrote to a file, one "name = value" line each; read by the
/// checks that measure with ngspice's own `meas` (the independent runs and the timed path).

#include <map>
#include <string>

namespace wulk::spice {

/// @brief Reads the "name = value" lines of `path` (names in lower case, as ngspice keeps them);
/// throws wulk::Error naming the file and line for a value that is not a finite number, and the
/// file when it holds no such line.
std::map<std::string, double> readPrinted(const std::string &path);

}  // namespace wulk::spice
