#!/bin/bash
# Extracts the inverter, cuts its schematic subcircuit out of the kit netlist (by `wulk lvs`), runs
# inv_delay.sp on both netlists and checks that the extracted one, which carries the parasitic
# capacitance, is slower on both edges. Usage: inv_delay_case.sh WULK RUN_DIR
set -uo pipefail
wulk=$1 run=$2
cell=sky130_fd_sc_hd__lpflow_clkinvkapwr_1
here=$(cd "$(dirname "$0")" && pwd)
rm -rf "$run"
"$wulk" extract --cell $cell --run "$run" || { echo "INV_DELAY: FAIL: extraction failed"; exit 1; }
"$wulk" lvs --cell $cell --run "$run" || { echo "INV_DELAY: FAIL: LVS failed"; exit 1; }
out=$("$here/run_inv_delay.sh" "$run/sim" "$run/$cell.pex.spice" "$run/lvs-$cell/$cell.sch.spice")
status=$?
echo "$out"
[ $status -eq 0 ] || { echo "INV_DELAY: FAIL: a simulation failed"; exit 1; }
value() { echo "$out" | sed -n "s/^DELAY $1 .*$2_ps=\([0-9.e+-]*\).*/\1/p"; }
verdict=0
for edge in tphl tplh; do
  ext=$(value extracted $edge) sch=$(value schematic $edge)
  if [ -z "$ext" ] || [ -z "$sch" ]; then echo "INV_DELAY $edge: FAIL: not measured"; verdict=1; continue; fi
  if awk -v a="$ext" -v b="$sch" 'BEGIN{exit !(a > b)}'; then
    echo "INV_DELAY $edge: extracted $ext ps > schematic $sch ps"
  else
    echo "INV_DELAY $edge: FAIL: extracted $ext ps is not slower than schematic $sch ps"
    verdict=1
  fi
done
exit $verdict
