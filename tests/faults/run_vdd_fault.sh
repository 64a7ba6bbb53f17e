#!/usr/bin/env bash
# Planted fault in the VDD fit: copies the source tree, applies PATCH (a deliberate test bug) to the
# copy, builds the copy's wulk (build_copy.sh) and rebuilds the VDD-fit library from the CI sweep's
# measurements with it (`wulk vdd --measurements`, which judges every gate before writing). The case
# passes only when that run ends with a gate miss (exit 3, not an error) and prints a line
# 'MISS gate GATE: ...' matching PATTERN.
#   run_vdd_fault.sh SRC_DIR CI_VDD_RUN WORK PATCH GATE PATTERN
set -u
src=$1; ci_run=$2; work=$3; patch_file=$4; gate=$5; pattern=$6
[ -f "$ci_run/vdd_measurements.json" ] || { echo "FAULT: no VDD-sweep measurements in $ci_run"; exit 1; }
unset WULK_TEMPLATES
"$(dirname "$0")/build_copy.sh" "$src" "$work" "$patch_file" || exit 1
"$(dirname "$0")/../gates/expect.sh" 3 "^MISS gate $gate: .*$pattern" -- \
  "$work/build/wulk" vdd --measurements "$ci_run/vdd_measurements.json" --run "$work/run" --no-report
status=$?
"$(dirname "$0")/drop_copy.sh" "$work"
exit $status
