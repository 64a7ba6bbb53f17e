#include "check/Spec.h"

#include <cstdlib>
#include <sstream>

#include "util/Error.h"
#include "util/Process.h"
#include "util/SourceDir.h"

namespace wulk {

Spec Spec::load(const std::string &path) {
  Spec s;
  s.path_ = path;
  std::string text = readFile(path);
  try {
    s.j_ = nlohmann::json::parse(text);
  } catch (const nlohmann::json::parse_error &e) {
    // Byte offset to line number, so the message says where.
    std::size_t line = 1;
    for (std::size_t i = 0; i < e.byte && i < text.size(); ++i)
      if (text[i] == '\n') ++line;
    throw Error("in " + path + ", line " + std::to_string(line) + ": JSON syntax error: " + e.what());
  }
  return s;
}

Spec Spec::fromJson(const nlohmann::json &j, const std::string &path) {
  Spec s;
  s.path_ = path;
  s.j_ = j;
  return s;
}

std::string Spec::defaultPath() {
  if (const char *e = std::getenv("WULK_SPEC")) return e;
  return wulk::sourceDir() + "/spec/spec.json";
}

const nlohmann::json &Spec::at(const std::string &dotted_key) const {
  const nlohmann::json *cur = &j_;
  std::stringstream ss(dotted_key);
  std::string part;
  while (std::getline(ss, part, '.')) {
    if (!cur->is_object() || !cur->contains(part))
      throw Error("in " + path_ + ": the specification has no key '" + dotted_key + "'");
    cur = &(*cur)[part];
  }
  return *cur;
}

double Spec::number(const std::string &k) const {
  const auto &v = at(k);
  if (!v.is_number()) throw Error("in " + path_ + ": key '" + k + "' is not a number");
  return v.get<double>();
}

std::string Spec::string(const std::string &k) const {
  const auto &v = at(k);
  if (!v.is_string()) throw Error("in " + path_ + ": key '" + k + "' is not a string");
  return v.get<std::string>();
}

std::vector<std::string> Spec::strings(const std::string &k) const {
  const auto &v = at(k);
  if (!v.is_array()) throw Error("in " + path_ + ": key '" + k + "' is not a list");
  std::vector<std::string> out;
  for (const auto &e : v) {
    if (!e.is_string()) throw Error("in " + path_ + ": key '" + k + "' holds a non-string entry");
    out.push_back(e.get<std::string>());
  }
  return out;
}

}  // namespace wulk
