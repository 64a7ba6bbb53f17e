#pragma once
/// @file Kit.h
/// @brief Locates the process kit's files where they lie ($PDK_ROOT/<pdk>/...). Copies nothing.

#include <string>

namespace wulk {
class Spec;

/// @brief Paths of the kit files that Wulk reads, checked to exist.
struct Kit {
  std::string pdk_root;    ///< e.g. /opt/pdk
  std::string pdk;         ///< e.g. sky130A
  std::string root() const { return pdk_root + "/" + pdk; }
  /// @brief A path inside the kit, e.g. "libs.ref/sky130_fd_sc_hd/lib/x.lib" -> absolute. Throws
  /// wulk::Error naming the kit and the file when it does not exist.
  std::string file(const std::string &relative) const;

  /// @brief Kit from the spec's kit.pdk, overridden by the arguments when non-empty; the root from
  /// `pdk_root` or $PDK_ROOT. Throws wulk::Error when the root or the kit folder does not exist.
  static Kit locate(const Spec &spec, const std::string &pdk_root = "", const std::string &pdk = "");
};

}  // namespace wulk
