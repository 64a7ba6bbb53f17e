#pragma once
/// @file YosysCheckCommand.h
/// @brief `wulk yosys-check`: gate b, Yosys maps a small design onto the Liberty's cells.

#include <string>
#include <vector>

/// @brief Runs gate b; prints the cells counted and "Yosys check: PASS" or "Yosys check: FAIL
/// <reason>"; returns 0 on PASS, 1 on FAIL.
int cmdYosysCheck(const std::vector<std::string> &args);
