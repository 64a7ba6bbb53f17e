#pragma once
/// @file CheckCommand.h
/// @brief `wulk check <gate> --run DIR`: judges one gate on a main-job run folder.

#include <string>
#include <vector>

/// @brief Entry point of `wulk check`; 0 on PASS, 3 on FAIL, 1 when the gate cannot run.
int cmdCheck(const std::vector<std::string> &args);
