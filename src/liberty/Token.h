#pragma once
/// @file Token.h
/// @brief One token of Liberty text, as the Lexer gives it to the Parser.

#include <string>
#include <vector>

namespace wulk::liberty {

/// @brief One token of Liberty text.
struct Token {
  enum class Kind { lparen, rparen, lbrace, rbrace, colon, semicolon, comma, string, word, end };
  Kind kind = Kind::end;
  std::string text;                   ///< strings without quotes (continuations removed); words as written
  int line = 0;                       ///< line of the first character
  bool first_on_line = false;         ///< no other token before it on its line
  std::vector<std::string> comments;  ///< comments between the previous token and this one, as written

  /// @brief Describes the token for an error message, e.g. "'}'", "word 'abc'", "end of file".
  std::string describe() const;
};

}  // namespace wulk::liberty
