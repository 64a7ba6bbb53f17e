#!/usr/bin/env bash
# Planted fault in the project's code: copies the source tree, applies PATCH (a deliberate test bug)
# to the copy, builds the copy's wulk and rebuilds the Liberty from the CI run's measurements with
# it (`wulk run --measurements`, which judges every gate before writing). The case passes only when
# that run ends with a gate miss (exit 3, not an error) and prints a line 'MISS gate GATE: ...'
# matching PATTERN, i.e. the fault is caught by a value outside its tolerance and its arc or cell is
# left out of the library.
#   run_code_fault.sh SRC_DIR CI_RUN WORK PATCH GATE PATTERN
set -u
src=$1; ci_run=$2; work=$3; patch_file=$4; gate=$5; pattern=$6
rm -rf "$work"; mkdir -p "$work/src"
[ -f "$ci_run/measurements.json" ] || { echo "FAULT: no measurements in $ci_run"; exit 1; }
# The copy: every file git knows or would add (tracked and untracked, not ignored).
( cd "$src" && git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$work/src" ) \
  || { echo "FAULT: could not copy the source tree"; exit 1; }
( cd "$work/src" && patch -p1 --forward < "$patch_file" ) || { echo "FAULT: the patch does not apply"; exit 1; }
cmake -S "$work/src" -B "$work/build" -DCMAKE_BUILD_TYPE=RelWithDebInfo >"$work/configure.out" 2>&1 \
  || { cat "$work/configure.out"; echo "FAULT: configure failed"; exit 1; }
cmake --build "$work/build" --target wulk -j "${WULK_FAULT_JOBS:-2}" >"$work/build.out" 2>&1 \
  || { tail -30 "$work/build.out"; echo "FAULT: build of the patched copy failed"; exit 1; }
exec "$(dirname "$0")/../gates/expect.sh" 3 "^MISS gate $gate: .*$pattern" -- \
  "$work/build/wulk" run --measurements "$ci_run/measurements.json" --run "$work/run" --no-report
