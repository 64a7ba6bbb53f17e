#pragma once
/// @file ExtractCommand.h
/// @brief `wulk extract`: Magic extraction of one cell layout into a run folder.

#include <string>
#include <vector>

/// @brief Runs `wulk extract --cell C --run DIR [--pdk-root R] [--pdk P] [--mag FILE] [--spec FILE]`;
/// returns 0 after writing DIR/<cell>.pex.spice, DIR/<cell>.lvs.spice and DIR/<cell>.area.
int cmdExtract(const std::vector<std::string> &args);
