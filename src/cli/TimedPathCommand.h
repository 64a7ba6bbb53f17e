#pragma once
/// @file TimedPathCommand.h
/// @brief `wulk timed-path`: gate e, the chain's path delay by OpenSTA against ngspice.

#include <string>
#include <vector>

/// @brief Runs gate e; prints each pin's arrival by STA and by ngspice, both path delays, the
/// error and "Timed path: PASS|FAIL"; returns 0 on PASS, 1 on FAIL.
int cmdTimedPath(const std::vector<std::string> &args);
