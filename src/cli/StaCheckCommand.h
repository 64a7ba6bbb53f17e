#pragma once
/// @file StaCheckCommand.h
/// @brief `wulk sta-check`: gate a, OpenSTA reads Liberty, Verilog, SPEF and SDF without a word.

#include <string>
#include <vector>

/// @brief Runs gate a; prints "STA read check: PASS" or "STA read check: FAIL <reason>" and
/// returns 0 on PASS, 1 on FAIL.
int cmdStaCheck(const std::vector<std::string> &args);
