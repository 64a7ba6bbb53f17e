#!/usr/bin/env bash
# Planted fault in the netlist the characterisation reads: cuts CELL's schematic subcircuit out of
# the kit netlist into WORK, applies PATCH (a deliberate test bug) to that copy, characterises the
# copy (plain netlist kind, the spec's model set); the run judges every gate before writing, and
# GATE's direct runs read the kit's own netlist. Passes only when the run ends with a gate miss
# (exit 3) and prints a line 'MISS gate GATE: ...' matching PATTERN.
#   run_netlist_fault.sh WULK WORK CELL PATCH GATE PATTERN MODEL_SET
set -u
wulk=$1; work=$2; cell=$3; patch_file=$4; gate=$5; pattern=$6; model_set=$7
kit_spice="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
[ -f "$kit_spice" ] || { echo "FAULT: kit netlist $kit_spice missing"; exit 1; }
rm -rf "$work"; mkdir -p "$work"
awk -v c="$cell" '$1 == ".subckt" && $2 == c {on=1} on {print} on && $1 == ".ends" {exit}' "$kit_spice" > "$work/cell.spice"
[ -s "$work/cell.spice" ] || { echo "FAULT: $cell not found in $kit_spice"; exit 1; }
( cd "$work" && patch --forward cell.spice < "$patch_file" ) || { echo "FAULT: the patch does not apply"; exit 1; }
exec "$(dirname "$0")/../gates/expect.sh" 3 "^MISS gate $gate: .*$pattern" -- \
  "$wulk" run --run "$work/run" --cells "$cell" --model-sets "$model_set" --plain-netlist "$cell=$work/cell.spice" \
  --no-report --jobs "${WULK_FAULT_JOBS:-2}"
