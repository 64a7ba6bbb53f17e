#include "util/Kit.h"

#include <cstdlib>
#include <filesystem>

#include "check/Spec.h"
#include "util/Error.h"

namespace wulk {

std::string Kit::file(const std::string &relative) const {
  std::string p = root() + "/" + relative;
  if (!std::filesystem::exists(p))
    throw Error("kit file missing: " + p + " (kit '" + pdk + "' under " + pdk_root + ")");
  return p;
}

Kit Kit::locate(const Spec &spec, const std::string &pdk_root, const std::string &pdk) {
  Kit k;
  k.pdk_root = pdk_root;
  if (k.pdk_root.empty()) {
    const char *e = std::getenv("PDK_ROOT");
    if (!e || !*e) throw Error("PDK_ROOT is not set and no kit root was given (--pdk-root)");
    k.pdk_root = e;
  }
  k.pdk = pdk.empty() ? spec.string("kit.pdk") : pdk;
  if (!std::filesystem::is_directory(k.pdk_root))
    throw Error("kit root " + k.pdk_root + " is not a folder");
  if (!std::filesystem::is_directory(k.root()))
    throw Error("kit '" + k.pdk + "' not found: no folder " + k.root());
  return k;
}

}  // namespace wulk
