#include "liberty/LibertyIO.h"

#include "liberty/Parser.h"
#include "liberty/Reader.h"
#include "liberty/Writer.h"
#include "util/Process.h"

namespace wulk::liberty {

Library readLibertyFile(const std::string &path) { return Reader::read(Parser::parseFile(path)); }

Library readLibertyText(const std::string &text, const std::string &path) {
  return Reader::read(Parser::parseText(text, path));
}

void writeLibertyFile(const Library &lib, const std::string &path) { writeFile(path, Writer::write(lib)); }

std::string formatLiberty(const Library &lib) { return Writer::write(lib); }

}  // namespace wulk::liberty
