#pragma once
/// @file UnmetCommand.h
/// @brief `wulk unmet`: prints the unmet list.

#include <string>
#include <vector>

/// @brief Runs `wulk unmet [--run DIR] [--static FILE]`: prints the static rows (spec/unmet.json or
/// FILE) and the rows saved in DIR/unmet.json; returns 0 (printing is not a verdict).
int cmdUnmet(const std::vector<std::string> &args);
