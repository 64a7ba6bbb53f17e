#include "spice/DeckTemplate.h"

#include <cstdlib>
#include <set>

#include "util/Error.h"
#include "util/Process.h"
#include "util/SourceDir.h"

namespace wulk::spice {

DeckTemplate::DeckTemplate(std::string text, std::string origin)
    : text_(std::move(text)), origin_(std::move(origin)) {}

DeckTemplate DeckTemplate::load(const std::string &path) { return DeckTemplate(readFile(path), path); }

std::string DeckTemplate::templateDir() {
  if (const char *e = std::getenv("WULK_TEMPLATES")) return e;
  return wulk::sourceDir() + "/templates/spice";
}

DeckTemplate DeckTemplate::named(const std::string &name) { return load(templateDir() + "/" + name); }

std::string DeckTemplate::cpuProbePath() { return wulk::sourceDir() + "/scripts/ngspice_cpu.sh"; }

namespace {
bool isNameChar(char c) { return (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_'; }
}  // namespace

std::string DeckTemplate::fill(const std::map<std::string, std::string> &values) const {
  std::string out;
  out.reserve(text_.size());
  std::set<std::string> used;
  int line = 1;
  std::size_t i = 0;
  auto where = [&](int l) { return "in " + origin_ + ", line " + std::to_string(l) + ": "; };
  while (i < text_.size()) {
    char c = text_[i];
    if (c == '{' && i + 1 < text_.size() && text_[i + 1] == '{') {
      std::size_t close = text_.find("}}", i + 2);
      std::size_t nl = text_.find('\n', i + 2);
      if (close == std::string::npos || (nl != std::string::npos && nl < close))
        throw Error(where(line) + "'{{' without a closing '}}' on the same line");
      std::string name = text_.substr(i + 2, close - i - 2);
      if (name.empty()) throw Error(where(line) + "empty placeholder '{{}}'");
      for (char n : name)
        if (!isNameChar(n))
          throw Error(where(line) + "placeholder '{{" + name + "}}' is not a NAME of A-Z, 0-9, _");
      auto it = values.find(name);
      if (it == values.end() && name == kCpuProbe) {
        // Built in: the script that prints ngspice's CPU so far (spice::NgspiceRunner reads it).
        out += cpuProbePath();
        i = close + 2;
        continue;
      }
      if (it == values.end()) throw Error(where(line) + "placeholder {{" + name + "}} has no value");
      used.insert(name);
      out += it->second;
      i = close + 2;
      continue;
    }
    if (c == '\n') ++line;
    out += c;
    ++i;
  }
  for (const auto &kv : values)
    if (!used.count(kv.first))
      throw Error("in " + origin_ + ": value given for {{" + kv.first + "}}, which the template does not contain");
  return out;
}

}  // namespace wulk::spice
