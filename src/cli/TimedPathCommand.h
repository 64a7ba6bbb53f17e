#pragma once
/// @file TimedPathCommand.h
/// @brief `wulk timed-path`: gate e, a timed path's delay by OpenSTA against ngspice.

#include <string>
#include <vector>

/// @brief Runs gate e on the path `--path KEY` (default timed_path; repeatable; `all` = the
/// specification's timed_paths); prints each pin's arrival by STA and by ngspice, both path delays,
/// the error and "Timed path: PASS|FAIL" (with several paths "Timed path KEY: PASS|FAIL" each, in
/// --run/KEY, and "Timed paths: PASS|FAIL (KEY PASS|FAIL, ...)"); returns 0 when every path passes,
/// 1 otherwise.
int cmdTimedPath(const std::vector<std::string> &args);
