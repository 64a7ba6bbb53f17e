#!/bin/bash
# One CTest case of the layout gates: runs `wulk extract` / `wulk lvs` on a cell in a fresh run folder,
# with a planted fault when the case asks for one, and checks the exit code and the message.
#   lvs_case.sh WULK RUN_ROOT CASE CELL
# CASE: pass | property | short | port_order | noreport | garbled | truncated | empty | crash | nokit | nomag | nobbox | badmag | nocell | nonetlist
# Every case except "pass" expects a failure and checks that it names the expected reason.
set -uo pipefail
wulk=$1 root=$2 case=$3 cell=$4
run=$root/$case-$cell
rm -rf "$run"
mkdir -p "$root"
out=$root/$case-$cell.txt
: "${PDK_ROOT:?PDK_ROOT is not set}"
real_netgen=$(command -v netgen) || { echo "netgen is not on PATH"; exit 1; }

# expect CODE REGEX -- COMMAND...: runs COMMAND, passes when its exit code is CODE and its output
# matches REGEX (grep -E); prints the output either way.
expect() {
  local code=$1 regex=$2
  shift 3
  "$@" > "$out" 2>&1
  local got=$?
  cat "$out"
  if [ "$got" -ne "$code" ]; then
    echo "CASE $case $cell: FAIL: exit $got, expected $code: $*"
    exit 1
  fi
  if ! grep -Eq -- "$regex" "$out"; then
    echo "CASE $case $cell: FAIL: output does not match /$regex/: $*"
    exit 1
  fi
}

extract() { expect 0 "wrote .*\.lvs\.spice" -- "$wulk" extract --cell "$cell" --run "$run" "$@"; }

# A stand-in for netgen in the run folder: runs the real netgen with the same arguments, then
# spoils its outcome as the case asks. The report path is netgen's 6th argument.
stub() {
  local body=$1
  cat > "$run/netgen_$case.sh" <<STUB
#!/bin/bash
"$real_netgen" "\$@"
report="\$6"
$body
STUB
  chmod +x "$run/netgen_$case.sh"
  echo "$run/netgen_$case.sh"
}

fail_line="LVS $cell: FAIL"
case $case in
  pass)
    extract
    expect 0 "^LVS $cell: PASS\$" -- "$wulk" lvs --cell "$cell" --run "$run"
    ;;
  property)
    # The schematic with the first device's W made 10 % larger: Netgen still matches uniquely and
    # reports a property error.
    extract
    expect 0 "PASS" -- "$wulk" lvs --cell "$cell" --run "$run"
    sch=$run/lvs-$cell/$cell.sch.spice
    awk 'BEGIN{done=0} !done && /^X/ { for (i=1;i<=NF;i++) if ($i ~ /^w=/) { v=substr($i,3); sub(/u$/,"",v); $i=sprintf("w=%.0fu", v*1.1); done=1 } } {print}' \
      "$sch" > "$run/wider.sch.spice"
    if cmp -s "$sch" "$run/wider.sch.spice"; then echo "CASE $case: the schematic copy was not changed"; exit 1; fi
    expect 3 "^$fail_line property errors\$" -- "$wulk" lvs --cell "$cell" --run "$run" --schematic "$run/wider.sch.spice"
    ;;
  short)
    # A copy of the kit layout with a metal1 bar joining the VPWR rail to the KAPWR strip: Magic
    # merges the two ports and the extracted port list is one port short.
    mkdir -p "$run/layout"
    sed '0,/^<< metal1 >>$/s//<< metal1 >>\nrect 0 460 276 500/' \
      "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag" > "$run/layout/$cell.mag"
    extract --mag "$run/layout/$cell.mag"
    expect 3 "^$fail_line .*port list \(A VGND VNB VPB VPWR [XY]\) \(layout\) differs from \(A KAPWR VGND VNB VPB VPWR [XY]\)" -- \
      "$wulk" lvs --cell "$cell" --run "$run"
    ;;
  port_order)
    # The extracted netlist with its first two ports swapped: Netgen pairs pins by name and matches
    # uniquely; only the port order term fails.
    extract
    sed -E "s/^(\.subckt $cell) ([^ ]+) ([^ ]+)/\1 \3 \2/" "$run/$cell.lvs.spice" > "$run/swapped.lvs.spice"
    expect 3 "^$fail_line port list \(KAPWR A VGND VNB VPB VPWR [XY]\) \(layout\) differs from \(A KAPWR VGND VNB VPB VPWR [XY]\) \(schematic\)\$" -- \
      "$wulk" lvs --cell "$cell" --run "$run" --netlist "$run/swapped.lvs.spice"
    ;;
  noreport)
    extract
    prog=$(stub 'rm -f "$report"')
    expect 3 "^$fail_line no report: .*\.lvs\.out was not written\$" -- "$wulk" lvs --cell "$cell" --run "$run" --netgen "$prog"
    ;;
  garbled)
    extract
    prog=$(stub 'tr "A-Za-z" "N-ZA-Mn-za-m" < "$report" > "$report.rot" && mv "$report.rot" "$report"')
    expect 3 "^$fail_line report has no final result \(cut or garbled\); report names no top-level comparison; report has no device counts; report has no net counts\$" -- \
      "$wulk" lvs --cell "$cell" --run "$run" --netgen "$prog"
    ;;
  truncated)
    # The report cut just before its "Final result:" line: only that term fails.
    extract
    prog=$(stub 'n=$(grep -n "^Final result:" "$report" | tail -1 | cut -d: -f1); head -n $((n - 1)) "$report" > "$report.cut" && mv "$report.cut" "$report"')
    expect 3 "^$fail_line report has no final result \(cut or garbled\)\$" -- "$wulk" lvs --cell "$cell" --run "$run" --netgen "$prog"
    ;;
  empty)
    extract
    prog=$(stub ': > "$report"')
    expect 3 "^$fail_line empty report: .*\.lvs\.out\$" -- "$wulk" lvs --cell "$cell" --run "$run" --netgen "$prog"
    ;;
  crash)
    # netgen writes a matching report and then dies by SIGSEGV: only the run term fails.
    extract
    prog=$(stub 'kill -SEGV $$')
    expect 3 "^$fail_line netgen ended with killed by signal 11 \(Segmentation fault\)\$" -- \
      "$wulk" lvs --cell "$cell" --run "$run" --netgen "$prog"
    ;;
  nokit)
    expect 1 "kit 'nokit' not found" -- "$wulk" extract --cell "$cell" --run "$run" --pdk nokit
    expect 1 "kit 'nokit' not found" -- "$wulk" lvs --cell "$cell" --run "$run" --pdk nokit
    ;;
  nomag)
    expect 1 "layout file missing: $run/absent/$cell.mag" -- "$wulk" extract --cell "$cell" --run "$run" --mag "$run/absent/$cell.mag"
    ;;
  nobbox)
    # A copy of the layout without its FIXED_BBOX property: no abutment box, so no area.
    mkdir -p "$run/layout"
    grep -v 'FIXED_BBOX' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag" > "$run/layout/$cell.mag"
    expect 1 "magic: cell $cell has no FIXED_BBOX property \(abutment box\)" -- \
      "$wulk" extract --cell "$cell" --run "$run/out" --mag "$run/layout/$cell.mag"
    ;;
  badmag)
    # A copy of the layout with its first rect line garbled: Magic stops reading the file.
    mkdir -p "$run/layout"
    sed '0,/^rect /s/^rect .*/rect 1 2 three/' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag" > "$run/layout/$cell.mag"
    expect 1 "magic: File $cell contained format error" -- \
      "$wulk" extract --cell "$cell" --run "$run/out" --mag "$run/layout/$cell.mag"
    ;;
  nocell)
    expect 1 "kit file missing: .*/mag/${cell}_absent\.mag" -- "$wulk" extract --cell "${cell}_absent" --run "$run"
    ;;
  nonetlist)
    expect 1 "extracted netlist missing: $run/$cell\.lvs\.spice" -- "$wulk" lvs --cell "$cell" --run "$run"
    ;;
  *)
    echo "unknown case $case"
    exit 1
    ;;
esac
# A failed extraction leaves no netlist or area file.
case $case in
  nobbox|badmag)
    for f in "$run/out/$cell.pex.spice" "$run/out/$cell.lvs.spice" "$run/out/$cell.area"; do
      if [ -e "$f" ]; then echo "CASE $case $cell: FAIL: $f was left behind"; exit 1; fi
    done
    ;;
esac
# Bad input must leave nothing behind.
case $case in
  nokit|nomag|nocell|nonetlist)
    if [ -e "$run" ]; then echo "CASE $case $cell: FAIL: $run was created"; exit 1; fi
    ;;
esac
echo "CASE $case $cell: as expected"
