#include "util/SourceDir.h"

namespace wulk {

const std::string &sourceDir() {
  static const std::string dir = WULK_SOURCE_DIR;
  return dir;
}

}  // namespace wulk
