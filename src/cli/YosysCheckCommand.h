#pragma once
/// @file YosysCheckCommand.h
/// @brief `wulk yosys-check`: gate b, Yosys maps a small design onto the Liberty's cells with ABC
/// and proves the mapped netlist equivalent to the design; OpenSTA reads it.

#include <string>
#include <vector>

/// @brief Runs gate b (options --liberty, --run, and --design, --top, --mapped); prints the cells
/// and classes counted and "Yosys check: PASS" or "Yosys check: FAIL <reason>"; returns 0 on PASS,
/// 1 on FAIL.
int cmdYosysCheck(const std::vector<std::string> &args);
