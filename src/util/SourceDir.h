#pragma once
/// @file SourceDir.h
/// @brief The source tree this build of Wulk was configured from (templates, Tcl, spec/ are read
/// from there).

#include <string>

namespace wulk {

/// @brief The absolute path of the source tree (CMake's CMAKE_SOURCE_DIR). Only SourceDir.cc is
/// compiled with it, so that every other object of two copies of the tree is the same, and the
/// planted-fault builds of copies share a compiler cache.
const std::string &sourceDir();

}  // namespace wulk
