#pragma once
/// @file SpefCommand.h
/// @brief `wulk spef`: writes the SPEF of a timed path's nets (gate e's chain; `--path KEY`, default
/// timed_path) from the specification.

#include <string>
#include <vector>

/// @brief Writes the SPEF (and with --verilog the chain's netlist) and returns 0; errors throw.
int cmdSpef(const std::vector<std::string> &args);
