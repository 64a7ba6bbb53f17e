#include "liberty/Token.h"

namespace wulk::liberty {

std::string Token::describe() const {
  switch (kind) {
    case Kind::lparen: return "'('";
    case Kind::rparen: return "')'";
    case Kind::lbrace: return "'{'";
    case Kind::rbrace: return "'}'";
    case Kind::colon: return "':'";
    case Kind::semicolon: return "';'";
    case Kind::comma: return "','";
    case Kind::string: return "string \"" + (text.size() > 40 ? text.substr(0, 40) + "..." : text) + "\"";
    case Kind::word: return "word '" + text + "'";
    case Kind::end: return "end of file";
  }
  return "?";
}

}  // namespace wulk::liberty
