#pragma once
/// @file LibertyIO.h
/// @brief One-call reading and writing of Liberty files for the other modules.

#include <string>

#include "liberty/Model.h"

namespace wulk::liberty {

/// @brief Parses and reads a Liberty file into the typed model; throws wulk::Error with file and line.
Library readLibertyFile(const std::string &path);
/// @brief Reads Liberty text held in memory; `path` names it in messages.
Library readLibertyText(const std::string &text, const std::string &path);
/// @brief Writes the library as Liberty text to `path` (parent folders created).
void writeLibertyFile(const Library &lib, const std::string &path);
/// @brief The library as Liberty text.
std::string formatLiberty(const Library &lib);

}  // namespace wulk::liberty
