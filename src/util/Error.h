#pragma once
/// @file Error.h
/// @brief The one exception type of Wulk: a message that names what and where.

#include <stdexcept>
#include <string>

namespace wulk {

/// @brief An error for the user: the message already names the file, line or item concerned.
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string &what) : std::runtime_error(what) {}
};

}  // namespace wulk
