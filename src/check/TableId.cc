#include "check/TableId.h"

#include <tuple>

namespace wulk::check {

const char *toString(TableKind k) {
  switch (k) {
    case TableKind::cell_rise: return "cell_rise";
    case TableKind::cell_fall: return "cell_fall";
    case TableKind::rise_transition: return "rise_transition";
    case TableKind::fall_transition: return "fall_transition";
  }
  return "cell_rise";
}

const char *toString(NetlistKind k) {
  return k == NetlistKind::extracted ? "extracted" : "plain";
}

std::optional<TableKind> tableKindFromString(const std::string &s) {
  for (TableKind k : {TableKind::cell_rise, TableKind::cell_fall, TableKind::rise_transition,
                      TableKind::fall_transition})
    if (s == toString(k)) return k;
  return std::nullopt;
}

std::optional<NetlistKind> netlistKindFromString(const std::string &s) {
  for (NetlistKind k : {NetlistKind::extracted, NetlistKind::plain})
    if (s == toString(k)) return k;
  return std::nullopt;
}

std::string TableId::str() const {
  return cell + "/" + related_pin + "->" + pin + " " + toString(kind) + " (" + toString(netlist) + ")";
}

bool TableId::operator<(const TableId &o) const {
  return std::tie(cell, related_pin, pin, kind, netlist) <
         std::tie(o.cell, o.related_pin, o.pin, o.kind, o.netlist);
}

bool TableId::operator==(const TableId &o) const {
  return cell == o.cell && related_pin == o.related_pin && pin == o.pin && kind == o.kind &&
         netlist == o.netlist;
}

}  // namespace wulk::check
