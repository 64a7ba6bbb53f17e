#include "layout/NetgenInput.h"

#include <filesystem>

#include "util/Error.h"

namespace wulk::layout {

std::string absolutePath(const std::string &path) {
  return std::filesystem::absolute(path).lexically_normal().string();
}

void requireNetgenInput(const std::string &path, const std::string &what) {
  if (!std::filesystem::is_regular_file(path)) throw Error(what + " missing: " + path);
  if (path.find_first_of(" \t\n{}") != std::string::npos) throw Error(what + " path holds a space or brace: " + path);
}

}  // namespace wulk::layout
