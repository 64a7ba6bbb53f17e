#pragma once
/// @file LvsCommand.h
/// @brief `wulk lvs`: Netgen LVS of an extracted cell against the kit's schematic, with the gate's verdict.

#include <string>
#include <vector>

/// @brief Runs `wulk lvs --cell C --run DIR [--pdk-root R] [--pdk P] [--netlist F] [--schematic F]
/// [--netgen PROG] [--spec FILE]`; prints "LVS <cell>: PASS" or "LVS <cell>: FAIL <reason>" and
/// returns 0 on PASS, 3 on FAIL.
int cmdLvs(const std::vector<std::string> &args);
