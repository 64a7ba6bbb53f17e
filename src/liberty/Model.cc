#include "liberty/Model.h"

#include <algorithm>
#include <cctype>
#include <tuple>

#include "util/Error.h"

namespace wulk::liberty {

namespace {

// Index i of the interval [axis[i], axis[i+1]] used for x: the interval holding x inside the
// axis, the first interval below it and the last one above it, so that values outside the
// grid are extrapolated linearly from the nearest interval (OpenSTA's findAxisIndex does the same).
std::size_t intervalOf(const std::vector<double> &axis, double x) {
  std::size_t n = axis.size();
  if (n < 2 || x <= axis[1]) return 0;
  if (x >= axis[n - 2]) return n - 2;
  std::size_t i = static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
  return i - 1;
}

// Fraction of the way from axis[i] to axis[i+1]; below 0 or above 1 outside the grid.
double fractionOf(const std::vector<double> &axis, std::size_t i, double x) {
  double d = axis[i + 1] - axis[i];
  return d == 0.0 ? 0.0 : (x - axis[i]) / d;
}

}  // namespace

double Table::interpolate(double x1, double x2) const {
  std::size_t n1 = index_1.size(), n2 = index_2.size();
  std::size_t want = n1 == 0 ? 1 : n1 * (n2 == 0 ? 1 : n2);
  if (values.size() != want || (n1 == 0 && n2 > 0))
    throw Error((loc.file.empty() ? std::string() : "in " + loc.str() + ": ") + "cannot interpolate in table" +
                (template_name.empty() ? std::string() : " " + template_name) + ": values has " +
                std::to_string(values.size()) + " entries, index_1 has " + std::to_string(n1) + " and index_2 has " +
                std::to_string(n2));
  if (n1 == 0) return values[0];
  if (n2 == 0) {
    if (n1 == 1) return values[0];
    std::size_t i = intervalOf(index_1, x1);
    double f = fractionOf(index_1, i, x1);
    return (1.0 - f) * values[i] + f * values[i + 1];
  }
  if (n1 == 1 && n2 == 1) return at(0, 0);
  if (n1 == 1) {
    std::size_t j = intervalOf(index_2, x2);
    double f = fractionOf(index_2, j, x2);
    return (1.0 - f) * at(0, j) + f * at(0, j + 1);
  }
  if (n2 == 1) {
    std::size_t i = intervalOf(index_1, x1);
    double f = fractionOf(index_1, i, x1);
    return (1.0 - f) * at(i, 0) + f * at(i + 1, 0);
  }
  std::size_t i = intervalOf(index_1, x1), j = intervalOf(index_2, x2);
  double f1 = fractionOf(index_1, i, x1), f2 = fractionOf(index_2, j, x2);
  return (1.0 - f1) * (1.0 - f2) * at(i, j) + f1 * (1.0 - f2) * at(i + 1, j) +
         (1.0 - f1) * f2 * at(i, j + 1) + f1 * f2 * at(i + 1, j + 1);
}

const char *toString(TimingSense s) {
  switch (s) {
    case TimingSense::positive_unate: return "positive_unate";
    case TimingSense::negative_unate: return "negative_unate";
    case TimingSense::non_unate: return "non_unate";
  }
  return "non_unate";
}

std::optional<TimingSense> timingSenseFromString(const std::string &s) {
  if (s == "positive_unate") return TimingSense::positive_unate;
  if (s == "negative_unate") return TimingSense::negative_unate;
  if (s == "non_unate") return TimingSense::non_unate;
  return std::nullopt;
}

const Pin *Cell::findPin(const std::string &n) const {
  for (const auto &p : pins)
    if (p.name == n) return &p;
  return nullptr;
}

Pin *Cell::findPin(const std::string &n) {
  for (auto &p : pins)
    if (p.name == n) return &p;
  return nullptr;
}

const PgPin *Cell::findPgPin(const std::string &n) const {
  for (const auto &p : pg_pins)
    if (p.name == n) return &p;
  return nullptr;
}

double Unit::si() const {
  // Base units as Liberty writes them (case-insensitive); the prefix before the base is
  // case-sensitive only for M (mega) against m (milli).
  static const std::pair<const char *, const char *> kBases[] = {
      {"ohm", "ohm"}, {"s", "s"}, {"f", "f"}, {"w", "w"}, {"v", "v"}, {"a", "a"}};
  std::string lower = suffix;
  for (auto &c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  for (const auto &b : kBases) {
    std::string base = b.first;
    if (lower.size() < base.size() || lower.compare(lower.size() - base.size(), base.size(), base) != 0)
      continue;
    std::string prefix = suffix.substr(0, suffix.size() - base.size());
    double mult = 0.0;
    if (prefix.empty()) mult = 1.0;
    else if (prefix == "f" || prefix == "F") mult = 1e-15;
    else if (prefix == "p" || prefix == "P") mult = 1e-12;
    else if (prefix == "n" || prefix == "N") mult = 1e-9;
    else if (prefix == "u" || prefix == "U") mult = 1e-6;
    else if (prefix == "m") mult = 1e-3;
    else if (prefix == "k" || prefix == "K") mult = 1e3;
    else if (prefix == "M") mult = 1e6;
    else continue;
    return scale * mult;
  }
  throw Error("unknown unit '" + suffix + "' (known: s, F, W, V, A, ohm with prefix f, p, n, u, m, k or M)");
}

const Cell *Library::findCell(const std::string &n) const {
  for (const auto &c : cells)
    if (c.name == n) return &c;
  return nullptr;
}

Cell *Library::findCell(const std::string &n) {
  for (auto &c : cells)
    if (c.name == n) return &c;
  return nullptr;
}

std::optional<double> Library::voltageOf(const std::string &voltage_name) const {
  for (const auto &v : voltage_map)
    if (v.first == voltage_name) return v.second;
  return std::nullopt;
}

const LuTableTemplate *Library::findTemplate(const std::string &name) const {
  for (const auto &t : lu_table_templates)
    if (t.name == name) return &t;
  return nullptr;
}

bool ArcId::operator<(const ArcId &o) const {
  return std::tie(cell, related_pin, pin, timing_type, edge) <
         std::tie(o.cell, o.related_pin, o.pin, o.timing_type, o.edge);
}

bool ArcId::operator==(const ArcId &o) const {
  return cell == o.cell && related_pin == o.related_pin && pin == o.pin && timing_type == o.timing_type &&
         edge == o.edge;
}

std::string ArcId::str() const {
  return cell + "/" + related_pin + "->" + pin + " " + timing_type + (edge == Edge::rise ? " rise" : " fall");
}

}  // namespace wulk::liberty
