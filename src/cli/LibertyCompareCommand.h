#pragma once
/// @file LibertyCompareCommand.h
/// @brief `wulk liberty-compare A B`: reads two Liberty files and lists their differences.

#include <string>
#include <vector>

/// @brief `wulk liberty-compare <a.lib> <b.lib> [--rel KIND=X] [--abs KIND=X] [--no-extras]`, KIND one of
/// time, capacitance, leakage, area, index, other, all. Prints every difference with its section path
/// and both values; returns 0 when there is none, 1 otherwise.
int cmdLibertyCompare(const std::vector<std::string> &args);
