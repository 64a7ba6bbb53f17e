#include "liberty/Lexer.h"

#include "util/Error.h"

namespace wulk::liberty {

namespace {

bool isSpace(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v'; }

bool isDelimiter(char c) {
  return isSpace(c) || c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' ||
         c == '"';
}

}  // namespace

Lexer::Lexer(std::string_view text, std::string path) : text_(text), path_(std::move(path)) {}

const Token &Lexer::peek() {
  if (!has_peek_) {
    peek_ = scan();
    has_peek_ = true;
  }
  return peek_;
}

Token Lexer::next() {
  if (has_peek_) {
    has_peek_ = false;
    return std::move(peek_);
  }
  return scan();
}

void Lexer::skipSpaceAndComments(Token &t) {
  const std::size_t n = text_.size();
  while (pos_ < n) {
    char c = text_[pos_];
    if (c == '\n') {
      ++line_;
      ++pos_;
    } else if (isSpace(c)) {
      ++pos_;
    } else if (c == '\\') {
      // A backslash before the line end continues the statement on the next line
      // (values("...", \ newline "...") in every characterised library).
      std::size_t q = pos_ + 1;
      while (q < n && (text_[q] == ' ' || text_[q] == '\t' || text_[q] == '\r')) ++q;
      if (q < n && text_[q] == '\n') {
        pos_ = q;
      } else {
        return;
      }
    } else if (c == '/' && pos_ + 1 < n && text_[pos_ + 1] == '*') {
      int start_line = line_;
      std::size_t end = text_.find("*/", pos_ + 2);
      if (end == std::string_view::npos)
        throw Error("in " + path_ + ", line " + std::to_string(start_line) +
                    ": expected '*/' to close the comment that starts here, found end of file");
      for (std::size_t i = pos_; i < end; ++i)
        if (text_[i] == '\n') ++line_;
      t.comments.emplace_back(text_.substr(pos_, end + 2 - pos_));
      pos_ = end + 2;
    } else if (c == '/' && pos_ + 1 < n && text_[pos_ + 1] == '/') {
      // Tolerance: C++-style line comments are not Liberty, but hand-edited libraries have
      // them; they run to the end of the line (test file tolerance/line_comments.lib).
      std::size_t end = text_.find('\n', pos_);
      if (end == std::string_view::npos) end = n;
      std::size_t stop = end;
      if (stop > pos_ && text_[stop - 1] == '\r') --stop;
      t.comments.emplace_back(text_.substr(pos_, stop - pos_));
      pos_ = end;
    } else {
      return;
    }
  }
}

Token Lexer::scan() {
  Token t;
  skipSpaceAndComments(t);
  t.line = line_;
  t.first_on_line = line_ != last_token_line_;
  const std::size_t n = text_.size();
  if (pos_ >= n) {
    t.kind = Token::Kind::end;
    return t;
  }
  last_token_line_ = line_;
  char c = text_[pos_];
  switch (c) {
    case '(': t.kind = Token::Kind::lparen; ++pos_; return t;
    case ')': t.kind = Token::Kind::rparen; ++pos_; return t;
    case '{': t.kind = Token::Kind::lbrace; ++pos_; return t;
    case '}': t.kind = Token::Kind::rbrace; ++pos_; return t;
    case ':': t.kind = Token::Kind::colon; ++pos_; return t;
    case ';': t.kind = Token::Kind::semicolon; ++pos_; return t;
    case ',': t.kind = Token::Kind::comma; ++pos_; return t;
    default: break;
  }
  if (c == '"') {
    t.kind = Token::Kind::string;
    int start_line = line_;
    std::size_t i = pos_ + 1;
    std::size_t run = i;  // start of the part not yet copied into t.text
    while (true) {
      if (i >= n)
        throw Error("in " + path_ + ", line " + std::to_string(start_line) +
                    ": expected '\"' to close the string that starts here, found end of file");
      char d = text_[i];
      if (d == '"') break;
      if (d == '\n') ++line_;
      if (d == '\\' && i + 1 < n) {
        // Backslash before the line end: the string continues on the next line, without
        // the backslash and the line end. Any other escaped character is kept as written.
        std::size_t q = i + 1;
        if (text_[q] == '\r' && q + 1 < n && text_[q + 1] == '\n') ++q;
        if (text_[q] == '\n') {
          t.text.append(text_.substr(run, i - run));
          ++line_;
          i = q + 1;
          run = i;
          continue;
        }
        if (text_[i + 1] == '\n') ++line_;
        i += 2;
        continue;
      }
      ++i;
    }
    t.text.append(text_.substr(run, i - run));
    pos_ = i + 1;
    last_token_line_ = line_;
    return t;
  }
  t.kind = Token::Kind::word;
  std::size_t i = pos_;
  while (i < n && !isDelimiter(text_[i])) ++i;
  t.text.assign(text_.substr(pos_, i - pos_));
  pos_ = i;
  return t;
}

}  // namespace wulk::liberty
