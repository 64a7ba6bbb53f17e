#include "check/UnmetList.h"

#include <cstdlib>
#include <fstream>

#include "util/Error.h"
#include "util/Process.h"
#include "util/SourceDir.h"

namespace wulk::check {

namespace {

void requireOneLine(const std::string &s, const char *field, const std::string &where) {
  if (s.empty()) throw Error(where + ": the row's " + field + " is empty");
  if (s.find_first_of("\r\n") != std::string::npos)
    throw Error(where + ": the row's " + field + " holds a line break");
}

std::string kindList() {
  std::string s;
  for (UnmetKind k : {UnmetKind::cell, UnmetKind::arc, UnmetKind::corner, UnmetKind::format, UnmetKind::fault,
                      UnmetKind::figure, UnmetKind::gate})
    s += std::string(s.empty() ? "" : ", ") + toString(k);
  return s;
}

}  // namespace

std::string UnmetList::defaultStaticPath() {
  if (const char *e = std::getenv("WULK_UNMET")) return e;
  return wulk::sourceDir() + "/spec/unmet.json";
}

UnmetList UnmetList::readJson(const std::string &path) {
  std::string text = readFile(path);
  nlohmann::json j;
  try {
    j = nlohmann::json::parse(text);
  } catch (const nlohmann::json::parse_error &e) {
    std::size_t line = 1;
    for (std::size_t i = 0; i < e.byte && i < text.size(); ++i)
      if (text[i] == '\n') ++line;
    throw Error("in " + path + ", line " + std::to_string(line) + ": JSON syntax error: " + e.what());
  }
  return fromJson(j, "in " + path);
}

UnmetList UnmetList::fromJson(const nlohmann::json &j, const std::string &where) {
  if (!j.is_object() || !j.contains("rows") || !j["rows"].is_array())
    throw Error(where + ": expected an object with a list \"rows\"");
  UnmetList l;
  const auto &rows = j["rows"];
  for (std::size_t i = 0; i < rows.size(); ++i) {
    const std::string at = where + ", rows[" + std::to_string(i) + "]";
    const auto &r = rows[i];
    if (!r.is_object()) throw Error(at + ": a row must be an object");
    for (const char *key : {"kind", "name", "reason"})
      if (!r.contains(key) || !r[key].is_string())
        throw Error(at + ": the row has no string \"" + key + "\"");
    auto kind = unmetKindFromString(r["kind"].get<std::string>());
    if (!kind)
      throw Error(at + ": unknown kind '" + r["kind"].get<std::string>() + "' (kinds: " + kindList() + ")");
    UnmetRow row{*kind, r["name"].get<std::string>(), r["reason"].get<std::string>()};
    requireOneLine(row.name, "name", at);
    requireOneLine(row.reason, "reason", at);
    l.rows_.push_back(row);
  }
  return l;
}

void UnmetList::add(const UnmetRow &row) {
  const std::string at = std::string("unmet row (") + toString(row.kind) + " " + row.name + ")";
  requireOneLine(row.name, "name", at);
  requireOneLine(row.reason, "reason", at);
  rows_.push_back(row);
}

void UnmetList::add(const std::vector<UnmetRow> &rows) {
  for (const auto &r : rows) add(r);
}

nlohmann::json UnmetList::toJson() const {
  nlohmann::json rows = nlohmann::json::array();
  for (const auto &r : rows_) rows.push_back({{"kind", toString(r.kind)}, {"name", r.name}, {"reason", r.reason}});
  return {{"rows", rows}};
}

void UnmetList::writeJson(const std::string &path) const {
  writeFile(path, toJson().dump(2) + "\n");
}

void UnmetList::appendJson(const std::string &path, const std::vector<UnmetRow> &rows) {
  UnmetList l;
  if (std::ifstream(path).good()) l = readJson(path);
  l.add(rows);
  l.writeJson(path);
}

std::string UnmetList::print() const {
  std::string s = "UNMET LIST (" + std::to_string(rows_.size()) + " rows)\n";
  for (const auto &r : rows_) {
    std::string kind = toString(r.kind);
    kind.resize(6, ' ');
    s += "  " + kind + " " + r.name + " | " + r.reason + "\n";
  }
  return s;
}

}  // namespace wulk::check
