#pragma once
/// @file ModelDeck.h
/// @brief A model file holding, of one section of a kit's `.lib` file, only what given netlists use:
/// the files that define the devices they instantiate, the parameters those need, and the section's
/// options, in the kit's order, so that ngspice need not load the whole section.

#include <string>
#include <vector>

namespace wulk::spice {

/// @brief What to trim: the kit's top `.lib` file, one of its sections, the netlists whose devices
/// the deck must define, and the file to write.
struct ModelDeckRequest {
  std::string lib_file;                ///< the kit's top `.lib` file, e.g. .../sky130.lib.spice
  std::string section;                 ///< its section, e.g. "tt" (SPICE names: case does not matter)
  std::vector<std::string> netlists;   ///< SPICE netlists whose instances the deck must define
  std::string out_path;                ///< the deck written
};

/// @brief A written deck: a `.lib` file with one section named as the kit's, so that a circuit loads
/// it with `.lib <path> <section>` exactly as it loads the kit's file.
struct ModelDeck {
  std::string path;                            ///< the file written (absolute)
  std::string section;                         ///< its one section, spelt as in the kit
  std::vector<std::string> devices;            ///< kit devices the netlists instantiate, as spelt there, sorted
  std::vector<std::string> files_included;     ///< kit files (or `file section`) the deck includes whole, kit order
  std::vector<std::string> files_copied_from;  ///< kit files some statements were copied from, kit order
  std::vector<std::string> files_left_out;     ///< files the section loads that the deck takes nothing from

  /// @brief Follows the section's `.include` and `.lib` lines, works out what the netlists need and
  /// writes the deck. Throws wulk::Error naming file and line for a missing section, a missing
  /// included file, a line it does not read, and a device with no definition in the section (naming
  /// the device, the netlist, the kit file and the section).
  static ModelDeck write(const ModelDeckRequest &r);
};

}  // namespace wulk::spice
