#include "sta/StaPathReport.h"

#include <cmath>
#include <nlohmann/json.hpp>

#include "util/Error.h"

namespace wulk::sta {

StaPathReport StaPathReport::parse(const std::string &text, const std::string &origin) {
  nlohmann::json j;
  try {
    j = nlohmann::json::parse(text);
  } catch (const nlohmann::json::parse_error &e) {
    throw Error("in " + origin + ": the STA report is not JSON: " + e.what());
  }
  if (!j.is_object() || !j.contains("checks") || !j["checks"].is_array())
    throw Error("in " + origin + ": the STA report has no \"checks\" list");
  if (j["checks"].size() != 1)
    throw Error("in " + origin + ": the STA report holds " + std::to_string(j["checks"].size()) +
                " paths, expected one");
  const auto &c = j["checks"][0];
  auto str = [&](const nlohmann::json &o, const char *key, const std::string &where) {
    if (!o.contains(key) || !o[key].is_string())
      throw Error("in " + origin + ", " + where + ": no \"" + key + "\"");
    return o[key].get<std::string>();
  };
  auto number = [&](const nlohmann::json &o, const char *key, const std::string &where) {
    if (!o.contains(key) || !o[key].is_number())
      throw Error("in " + origin + ", " + where + ": no number \"" + key + "\"");
    double v = o[key].get<double>();
    if (!std::isfinite(v)) throw Error("in " + origin + ", " + where + ": \"" + key + "\" is not finite");
    return v;
  };
  StaPathReport r;
  r.startpoint = str(c, "startpoint", "checks[0]");
  r.endpoint = str(c, "endpoint", "checks[0]");
  r.data_arrival_s = number(c, "data_arrival_time", "checks[0]");
  if (!c.contains("source_path") || !c["source_path"].is_array() || c["source_path"].empty())
    throw Error("in " + origin + ", checks[0]: no \"source_path\"");
  for (std::size_t i = 0; i < c["source_path"].size(); ++i) {
    const auto &p = c["source_path"][i];
    std::string where = "checks[0].source_path[" + std::to_string(i) + "]";
    r.points.push_back({str(p, "pin", where), number(p, "arrival", where)});
  }
  return r;
}

double StaPathReport::arrivalAt(const std::string &pin) const {
  for (const auto &p : points)
    if (p.pin == pin) return p.arrival_s;
  throw Error("the STA path from " + startpoint + " to " + endpoint + " has no pin " + pin);
}

}  // namespace wulk::sta
