#pragma once
/// @file LibertyRoundtripCommand.h
/// @brief `wulk liberty-roundtrip`: read a Liberty file, write it, read it back, compare the models.

#include <string>
#include <vector>

/// @brief `wulk liberty-roundtrip <lib> | --kit-file <path in kit> [--out FILE]`. Prints counts and
/// every difference (exact comparison, extras included); returns 0 when the models are equal.
int cmdLibertyRoundtrip(const std::vector<std::string> &args);
