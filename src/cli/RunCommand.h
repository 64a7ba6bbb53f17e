#pragma once
/// @file RunCommand.h
/// @brief `wulk run`: the main job. Extracts and LVSes the cells, characterises them with each model
/// set and netlist kind, writes the Liberty, runs the accuracy gates and writes the report.

#include <string>
#include <vector>

/// @brief Entry point of `wulk run`; returns the exit status (0 when the library was written).
int cmdRun(const std::vector<std::string> &args);
