#pragma once
/// @file NetgenInput.h
/// @brief Checks of the files handed to Netgen, shared by LVS and the device correspondence.

#include <string>

namespace wulk::layout {

/// @brief The absolute, normalised form of `path`.
std::string absolutePath(const std::string &path);

/// @brief Throws wulk::Error "<what> missing: <path>" when `path` is not a file, and "<what> path
/// holds a space or brace: <path>" when Netgen could not take it as one word (it reads
/// "<file> <cell>" as one argument split at white space, inside Tcl braces).
void requireNetgenInput(const std::string &path, const std::string &what);

}  // namespace wulk::layout
