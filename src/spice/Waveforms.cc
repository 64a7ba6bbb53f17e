#include "spice/Waveforms.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "util/Error.h"
#include "util/Process.h"

namespace wulk::spice {

Waveforms Waveforms::readWrdata(const std::string &path) { return parse(readFile(path), path); }

Waveforms Waveforms::parse(const std::string &text, const std::string &origin) {
  Waveforms w;
  w.origin_ = origin;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  auto where = [&]() { return "in " + origin + ", line " + std::to_string(n) + ": "; };
  while (std::getline(in, line)) {
    ++n;
    std::istringstream words(line);
    std::vector<std::string> tok;
    std::string t;
    while (words >> t) tok.push_back(t);
    if (tok.empty()) continue;
    if (w.names_.empty()) {
      // The header of wr_vecnames starts with the scale's name; a number here means the deck did
      // not set wr_vecnames and the columns cannot be named.
      char c = tok.front().front();
      if (std::isdigit(static_cast<unsigned char>(c)) || c == '-' || c == '+' || c == '.')
        throw Error(where() + "no header of vector names (the deck must set wr_vecnames)");
      w.names_ = tok;
      w.columns_.resize(tok.size());
      continue;
    }
    if (tok.size() != w.names_.size())
      throw Error(where() + "row has " + std::to_string(tok.size()) + " numbers, the header names " +
                  std::to_string(w.names_.size()) + " vectors");
    for (std::size_t i = 0; i < tok.size(); ++i) {
      char *end = nullptr;
      double v = std::strtod(tok[i].c_str(), &end);
      if (end == tok[i].c_str() || *end != '\0')
        throw Error(where() + "'" + tok[i] + "' in column " + w.names_[i] + " is not a number");
      if (!std::isfinite(v))
        throw Error(where() + "not a finite number '" + tok[i] + "' in column " + w.names_[i]);
      w.columns_[i].push_back(v);
    }
  }
  if (w.names_.empty()) throw Error("in " + origin + ": empty waveform file");
  if (w.columns_.front().empty()) throw Error("in " + origin + ": waveform file has a header but no rows");
  return w;
}

const std::vector<double> &Waveforms::column(const std::string &name) const {
  for (std::size_t i = 0; i < names_.size(); ++i)
    if (names_[i] == name) return columns_[i];
  std::string have;
  for (const auto &s : names_) have += (have.empty() ? "" : " ") + s;
  throw Error("in " + origin_ + ": no vector '" + name + "' (have: " + have + ")");
}

}  // namespace wulk::spice
