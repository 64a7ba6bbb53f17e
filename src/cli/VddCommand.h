#pragma once
/// @file VddCommand.h
/// @brief `wulk vdd`: the VDD sweep, the fit against VDD and the library at the target voltage.

#include <string>
#include <vector>

/// @brief Runs the command; returns the exit status (0 met, 3 a gate missed, 1 is thrown as wulk::Error).
int cmdVdd(const std::vector<std::string> &args);
