#include "sta/StaLogVerdict.h"

#include <algorithm>
#include <cctype>
#include <sstream>
#include <vector>

namespace wulk::sta {

namespace {

std::vector<std::string> lines(const std::string &text) {
  std::vector<std::string> v;
  std::stringstream ss(text);
  std::string l;
  while (std::getline(ss, l)) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    v.push_back(l);
  }
  return v;
}

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

// Substring match on purpose: OpenSTA writes "Warning 1294:" and "Error: 164", Yosys "ERROR:" and
// "Warning:", Tcl "error" inside longer messages. A path holding the word fails the check too,
// which is a false fail, never a false pass.
bool flagged(const std::string &line) {
  std::string l = lower(line);
  return l.find("warning") != std::string::npos || l.find("error") != std::string::npos;
}

}  // namespace

LogVerdict StaLogVerdict::judge(const std::string &tool, const ProcessResult &how,
                                const std::string &out, const std::string &err,
                                const std::string &end_marker, bool only_marker_lines) {
  LogVerdict v;
  if (how.signaled) {
    v.reason = tool + " crashed: " + how.describe();
    return v;
  }
  auto out_lines = lines(out);
  auto err_lines = lines(err);
  for (std::size_t i = 0; i < out_lines.size(); ++i)
    if (flagged(out_lines[i])) {
      v.reason = tool + " stdout line " + std::to_string(i + 1) + ": " + out_lines[i];
      return v;
    }
  for (std::size_t i = 0; i < err_lines.size(); ++i)
    if (flagged(err_lines[i])) {
      v.reason = tool + " stderr line " + std::to_string(i + 1) + ": " + err_lines[i];
      return v;
    }
  if (how.exit_code != 0) {
    v.reason = tool + " ended with " + how.describe();
    return v;
  }
  for (std::size_t i = 0; i < err_lines.size(); ++i)
    if (!err_lines[i].empty()) {
      v.reason = tool + " wrote to stderr, line " + std::to_string(i + 1) + ": " + err_lines[i];
      return v;
    }
  bool ended = false;
  for (std::size_t i = 0; i < out_lines.size(); ++i) {
    if (out_lines[i] == end_marker) ended = true;
    if (only_marker_lines && !out_lines[i].empty() && out_lines[i].rfind("WULK_", 0) != 0) {
      v.reason = tool + " printed an unexpected line " + std::to_string(i + 1) + ": " + out_lines[i];
      return v;
    }
  }
  if (!ended) {
    v.reason = tool + " output has no end marker " + end_marker + " (the script did not finish)";
    return v;
  }
  v.pass = true;
  return v;
}

}  // namespace wulk::sta
