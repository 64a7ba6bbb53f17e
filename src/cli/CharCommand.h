#pragma once
/// @file CharCommand.h
/// @brief `wulk char`: characterises cells with ngspice (leakage, NLDM, pin capacitance) and
/// compares the results with the kit Liberty's tables.

#include <string>
#include <vector>

/// @brief Runs `wulk char --cell C[,C2] --run DIR [--models combined|ngspice] [--netlist FILE]
/// [--do leakage,nldm] [--gmin S] [--abstol A] [--spec FILE] [--pdk-root R] [--pdk P]`; writes
/// DIR/char_<cell>_<models>.json and prints the figures; returns 0.
int cmdChar(const std::vector<std::string> &args);
