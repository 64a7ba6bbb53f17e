#pragma once
/// @file TableId.h
/// @brief Identifies one NLDM table of a characterised arc, never by a string split later.

#include <optional>
#include <string>

namespace wulk::check {

/// @brief The Liberty table group of a timing arc.
enum class TableKind { cell_rise, cell_fall, rise_transition, fall_transition };
/// @brief Which netlist the measurement ran on: the kit's extracted netlist or the plain (cdl) one.
enum class NetlistKind { extracted, plain };

/// @brief Liberty's group name, e.g. "cell_rise".
const char *toString(TableKind k);
/// @brief "extracted" or "plain".
const char *toString(NetlistKind k);
/// @brief The table kind named by `s` (Liberty's group name), or nothing.
std::optional<TableKind> tableKindFromString(const std::string &s);
/// @brief The netlist kind named by `s`, or nothing.
std::optional<NetlistKind> netlistKindFromString(const std::string &s);

/// @brief One table: cell, related_pin, pin (the output), table kind and netlist kind.
struct TableId {
  std::string cell;
  std::string related_pin;
  std::string pin;
  TableKind kind = TableKind::cell_rise;
  NetlistKind netlist = NetlistKind::extracted;

  /// @brief For messages only, e.g. "sky130_fd_sc_hd__lpflow_clkinvkapwr_1/A->Y cell_rise (extracted)".
  std::string str() const;
  /// @brief Orders by cell, related_pin, pin, table kind, netlist kind (for maps and sets).
  bool operator<(const TableId &o) const;
  /// @brief All five fields equal.
  bool operator==(const TableId &o) const;
};

}  // namespace wulk::check
