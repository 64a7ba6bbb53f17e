#pragma once
/// @file Format.h
/// @brief Number formatting shared by the gate reports, so every report prints figures alike.

#include <string>

namespace wulk::check {

/// @brief `v` with `digits` decimals, e.g. fixed(3.14159, 3) == "3.142".
std::string fixed(double v, int digits = 3);
/// @brief `v` with a sign and `digits` decimals, e.g. signedFixed(2.0, 2) == "+2.00".
std::string signedFixed(double v, int digits = 3);
/// @brief `v` with six significant digits, e.g. general(0.0013472500) == "0.00134725".
std::string general(double v);

}  // namespace wulk::check
