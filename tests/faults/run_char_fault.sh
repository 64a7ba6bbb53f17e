#!/usr/bin/env bash
# Planted fault in the characterisation code: copies the source tree, applies PATCH (a deliberate
# test bug) to the copy, builds the copy's wulk and characterises CELL with it. The case passes only
# when the run stops with exit status 1 (an error, not a gate verdict) and a line matching PATTERN,
# i.e. the characterisation itself refuses what the bug makes.
#   run_char_fault.sh SRC_DIR WORK PATCH CELL MODEL_SETS PATTERN
set -u
src=$1; work=$2; patch_file=$3; cell=$4; model_sets=$5; pattern=$6
rm -rf "$work"; mkdir -p "$work/src"
# The copy: every file git knows or would add (tracked and untracked, not ignored).
( cd "$src" && git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$work/src" ) \
  || { echo "FAULT: could not copy the source tree"; exit 1; }
( cd "$work/src" && patch -p1 --forward < "$patch_file" ) || { echo "FAULT: the patch does not apply"; exit 1; }
cmake -S "$work/src" -B "$work/build" -DCMAKE_BUILD_TYPE=RelWithDebInfo >"$work/configure.out" 2>&1 \
  || { cat "$work/configure.out"; echo "FAULT: configure failed"; exit 1; }
cmake --build "$work/build" --target wulk -j "${WULK_FAULT_JOBS:-2}" >"$work/build.out" 2>&1 \
  || { tail -30 "$work/build.out"; echo "FAULT: build of the patched copy failed"; exit 1; }
exec "$(dirname "$0")/../gates/expect.sh" 1 "$pattern" -- \
  "$work/build/wulk" run --run "$work/run" --cells "$cell" --model-sets "$model_sets" --no-report \
  --jobs "${WULK_FAULT_JOBS:-2}"
