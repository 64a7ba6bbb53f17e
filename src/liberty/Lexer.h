#pragma once
/// @file Lexer.h
/// @brief Splits Liberty text into tokens, each with its line; collects comments on the way.

#include <string>
#include <string_view>

#include "liberty/Token.h"

namespace wulk::liberty {

/// @brief Hand-written Liberty lexer over a whole file held in memory.
///
/// Handles `/* */` and `//` comments, quoted strings (a backslash keeps the next character, a
/// backslash before a line end continues the string), backslash-newline continuations between
/// tokens, and bare words (names, numbers such as 1.5e-3, expressions such as !A&B).
class Lexer {
 public:
  /// @brief Lexer over `text`; `path` names the file in error messages.
  Lexer(std::string_view text, std::string path);

  /// @brief The next token without consuming it.
  const Token &peek();
  /// @brief Consumes and returns the next token. Throws wulk::Error on an unterminated string or comment.
  Token next();
  /// @brief Line of the last character read so far; at end of file, the file's last line.
  int line() const {
    bool at_end = pos_ >= text_.size();
    return at_end && !text_.empty() && text_.back() == '\n' ? line_ - 1 : line_;
  }
  /// @brief The file name used in messages.
  const std::string &path() const { return path_; }

 private:
  Token scan();
  void skipSpaceAndComments(Token &t);

  std::string_view text_;
  std::string path_;
  std::size_t pos_ = 0;
  int line_ = 1;
  int last_token_line_ = 0;
  bool has_peek_ = false;
  Token peek_;
};

}  // namespace wulk::liberty
