#!/usr/bin/env bash
# Planted fault in the project's code: copies the source tree, applies PATCH (a deliberate test bug)
# to the copy, builds the copy's wulk (build_copy.sh) and rebuilds the Liberty from the CI run's measurements with
# it (`wulk run --measurements`, which judges every gate before writing). The case passes only when
# that run ends with a gate miss (exit 3, not an error) and prints a line 'MISS gate GATE: ...'
# matching PATTERN, i.e. the fault is caught by a value outside its tolerance and its arc or cell is
# left out of the library.
#   run_code_fault.sh SRC_DIR CI_RUN WORK PATCH GATE PATTERN
set -u
src=$1; ci_run=$2; work=$3; patch_file=$4; gate=$5; pattern=$6
[ -f "$ci_run/measurements.json" ] || { echo "FAULT: no measurements in $ci_run"; exit 1; }
# The copy's decks (the timed path's) must come from the copy's own templates.
unset WULK_TEMPLATES
"$(dirname "$0")/build_copy.sh" "$src" "$work" "$patch_file" || exit 1
"$(dirname "$0")/../gates/expect.sh" 3 "^MISS gate $gate: .*$pattern" -- \
  "$work/build/wulk" run --measurements "$ci_run/measurements.json" --run "$work/run" --no-report
status=$?
"$(dirname "$0")/drop_copy.sh" "$work"
exit $status
