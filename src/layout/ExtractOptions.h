#pragma once
/// @file ExtractOptions.h
/// @brief Choices for one cell extraction beyond the kit and the cell name.

#include <string>

namespace wulk::layout {

/// @brief Extraction choices; the defaults read everything from the kit.
struct ExtractOptions {
  /// @brief A layout file to extract instead of the kit's <mag_dir>/<cell>.mag (e.g. a copy with a
  /// planted short). It must hold the cell of the same name.
  std::string mag_path;
  /// @brief The Magic program to run; "magic" found on PATH by default.
  std::string magic = "magic";
  /// @brief The Netgen program for the device correspondence with the kit's CDL; "netgen" on PATH by default.
  std::string netgen = "netgen";
};

}  // namespace wulk::layout
