#!/usr/bin/env bash
# Planted fault in the characterisation: copies the source tree, applies PATCH (a deliberate test
# bug) to the copy, builds the copy's wulk (target wulk only, build_copy.sh) and runs a fresh characterisation of
# CELL with it (`wulk run --model-sets MODEL_SET`). The case passes only when the patched run ends
# with exit status STATUS and prints a line matching PATTERN:
#   STATUS 3: a gate miss; `wulk run` judges every gate before it writes, prints
#             "MISS gate <gate>: ..." per miss and ends with "wulk run: FAIL ..." (the fault is
#             caught by a value outside its tolerance on the gate and arc or cell PATTERN names);
#   STATUS 1: an error; the characterisation itself refuses what the bug makes.
#   run_char_fault.sh SRC_DIR WORK PATCH CELL MODEL_SET STATUS PATTERN
set -u
[ $# -eq 7 ] || { echo "usage: run_char_fault.sh SRC_DIR WORK PATCH CELL MODEL_SET STATUS PATTERN"; exit 1; }
src=$(realpath "$1"); work=$(realpath -m "$2"); patch_file=$(realpath "$3"); cell=$4; model_set=$5
want=$6; pattern=$7
# The copy's decks must come from the copy's own (patched) templates.
unset WULK_TEMPLATES
"$(dirname "$0")/build_copy.sh" "$src" "$work" "$patch_file" || exit 1
"$work/build/wulk" run --run "$work/run" --cells "$cell" --model-sets "$model_set" --no-report \
  --jobs "${WULK_FAULT_JOBS:-2}" >"$work/run.out" 2>&1
got=$?
"$(dirname "$0")/drop_copy.sh" "$work"
grep -E '^(MISS gate |wulk run: )' "$work/run.out"
if [ "$got" -ne "$want" ]; then
  tail -20 "$work/run.out"
  echo "FAULT: the patched run exited $got, wanted $want; output in $work/run.out"; exit 1
fi
if [ "$want" -eq 3 ] && ! tail -1 "$work/run.out" | grep -q '^wulk run: FAIL'; then
  echo "FAULT: the patched run exited 3 but its last line is not 'wulk run: FAIL ...'; output in $work/run.out"; exit 1
fi
if ! grep -E -q -- "$pattern" "$work/run.out"; then
  tail -20 "$work/run.out"
  echo "FAULT: the patched run exited $want but no line matches '$pattern'; output in $work/run.out"; exit 1
fi
echo "FAULT: caught, exit $want and a line matching '$pattern', as wanted"
