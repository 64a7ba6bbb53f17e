#!/bin/bash
# One CTest case of the R+C extraction: `wulk extract` of a cell, or of a planted-fault copy of Wulk,
# and the checks of the netlist it writes for characterisation.
#   extract_rc_case.sh WULK SRC_DIR RUN_ROOT CASE CELL
# CASE:
#   pass         the written netlist has resistors, its capacitance check passes on every net, the
#                device correspondence with the kit CDL matches, and every device line carries sa, sb, sd
#   uncorrected  a copy of Wulk with tests/faults/capacitance_uncorrected.patch: extract must fail on
#                the capacitance check (exit 1, "capacitance CELL: FAIL net ...")
#   unannotated  a copy with tests/faults/stress_unannotated.patch: extract must fail on the stress check
set -uo pipefail
wulk=$1 src=$2 root=$3 case=$4 cell=$5
here=$(cd "$(dirname "$0")" && pwd)
faults=$here/../../faults
run=$root/$case-$cell
rm -rf "$run"
mkdir -p "$root"
: "${PDK_ROOT:?PDK_ROOT is not set}"

case $case in
  pass)
    out=$("$wulk" extract --cell "$cell" --run "$run" 2>&1); code=$?
    printf '%s\n' "$out"
    [ "$code" -eq 0 ] || { echo "CASE $case $cell: FAIL: exit $code"; exit 1; }
    for want in "^  capacitance $cell: PASS \(" "^  device correspondence with the kit CDL: LVS $cell: PASS\$" \
                "^  R\+C extraction: [1-9][0-9]* resistors; extresist extracted ([0-9]+) of \1 nets\$" \
                "^  wrote $run/$cell\.pex\.spice \([1-9][0-9]* resistors"; do
      printf '%s\n' "$out" | grep -Eq -- "$want" || { echo "CASE $case $cell: FAIL: no line matches /$want/"; exit 1; }
    done
    pex=$run/$cell.pex.spice
    devices=$(grep -c '^X' "$pex")
    stressed=$(grep -E '^X' "$pex" | grep -E ' sa=[0-9.]+ ' | grep -E ' sb=[0-9.]+ ' | grep -Ec ' sd=[0-9.]+ ')
    [ "$devices" -gt 0 ] && [ "$devices" -eq "$stressed" ] ||
      { echo "CASE $case $cell: FAIL: $stressed of $devices device lines of $pex carry sa, sb and sd"; exit 1; }
    grep -q '^R' "$pex" || { echo "CASE $case $cell: FAIL: $pex holds no resistor"; exit 1; }
    echo "CASE $case $cell: PASS ($devices devices with sa, sb, sd)"
    ;;
  uncorrected|unannotated)
    patch_file=$faults/capacitance_uncorrected.patch pattern="^wulk extract: error: capacitance $cell: FAIL net "
    if [ "$case" = unannotated ]; then
      patch_file=$faults/stress_unannotated.patch
      pattern="^wulk extract: error: stress parameters of $cell: in .*\.pex\.spice, line [0-9]+, device X0: no sa\$"
    fi
    # The copy lies in RUN_ROOT (the fault cases' folder, build/faults), whose compiler cache the pristine
    # copy of fault_build_cache filled.
    "$faults/build_copy.sh" "$src" "$root/copy-$case" "$patch_file" || exit 1
    # The copy reads its own Tcl: unset a tree given from outside.
    unset WULK_TCL
    "$here/../../gates/expect.sh" 1 "$pattern" -- "$root/copy-$case/build/wulk" extract --cell "$cell" --run "$run" || exit 1
    for f in pex conly rc-magic lvs; do
      [ ! -e "$run/$cell.$f.spice" ] || { echo "CASE $case $cell: FAIL: $run/$cell.$f.spice left behind"; exit 1; }
    done
    ;;
  *) echo "unknown case $case"; exit 2 ;;
esac
