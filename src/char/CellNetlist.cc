#include "char/CellNetlist.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <sstream>
#include <thread>

#include "util/Error.h"
#include "util/Process.h"

namespace wulk::characterisation {

namespace {

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

// The subckt's lines (continuations joined) and the line number of its .subckt card.
std::vector<std::string> subcktLines(const std::string &path, const std::string &subckt, int &first_line) {
  std::istringstream in(readFile(path));
  std::string line;
  std::vector<std::string> out;
  bool inside = false;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::istringstream w(line);
    std::string a, b;
    w >> a >> b;
    if (!inside) {
      if (lower(a) == ".subckt" && b == subckt) {
        inside = true;
        first_line = n;
        out.push_back(line);
      }
      continue;
    }
    out.push_back(line);
    if (lower(a) == ".ends") return out;
  }
  if (!inside) throw Error("in " + path + ": no .subckt " + subckt);
  throw Error("in " + path + ", line " + std::to_string(first_line) + ": .subckt " + subckt + " has no .ends");
}

}  // namespace

CellNetlist CellNetlist::fromSpice(const std::string &path, const std::string &subckt,
                                   const std::vector<std::string> &inputs, const std::string &output,
                                   const std::string &function, const std::vector<std::string> &pg_pins) {
  int first = 0;
  auto lines = subcktLines(path, subckt, first);
  std::string card = lines.front();
  for (std::size_t i = 1; i < lines.size(); ++i) {
    if (lines[i].empty() || lines[i][0] != '+') break;
    card += " " + lines[i].substr(1);
  }
  CellNetlist c;
  c.path = path;
  c.subckt = subckt;
  c.inputs = inputs;
  c.output = output;
  c.function = function;
  c.pg_pins = pg_pins;
  std::istringstream w(card);
  std::string tok;
  w >> tok >> tok;
  while (w >> tok) {
    if (tok.find('=') != std::string::npos || lower(tok) == "params:") break;
    c.ports.push_back(tok);
  }
  std::string where = "in " + path + ", line " + std::to_string(first) + ", .subckt " + subckt;
  auto has = [&](const std::string &p) { return std::find(c.ports.begin(), c.ports.end(), p) != c.ports.end(); };
  for (const auto &p : inputs)
    if (!has(p)) throw Error(where + ": input pin " + p + " is not a port");
  if (!has(output)) throw Error(where + ": output pin " + output + " is not a port");
  for (const auto &p : pg_pins)
    if (!has(p)) throw Error(where + ": pg_pin " + p + " is not a port");
  for (const auto &p : c.ports) {
    bool role = p == output || std::find(inputs.begin(), inputs.end(), p) != inputs.end() ||
                std::find(pg_pins.begin(), pg_pins.end(), p) != pg_pins.end();
    if (!role) throw Error(where + ": port " + p + " is neither an input, the output nor a pg_pin");
  }
  return c;
}

std::string CellNetlist::extractTo(const std::string &dest) const {
  int first = 0;
  auto lines = subcktLines(path, subckt, first);
  std::string text = "* " + subckt + " from " + path + ", line " + std::to_string(first) + "\n";
  for (const auto &l : lines) text += l + "\n";
  // Written under a unique name and renamed: jobs sharing a run folder may write the same file
  // while an ngspice of another job reads it.
  std::ostringstream tmp;
  tmp << dest << ".tmp" << getpid() << "_" << std::this_thread::get_id();
  writeFile(tmp.str(), text);
  std::filesystem::rename(tmp.str(), dest);
  return dest;
}

}  // namespace wulk::characterisation
