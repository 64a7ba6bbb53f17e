#!/usr/bin/env bash
# Bad input to the main job: each case must end with exit status 1, a message naming what and where,
# and no Liberty in the run folder (none written, none left from an earlier run). A fake kit root holds links to the real kit with one file
# replaced (made here, in the test's own folder); the real kit is only read.
#   bad_input.sh WULK WORK CASE
set -u
wulk=$1; work=$2; case=$3
real="${PDK_ROOT:?PDK_ROOT is not set}/sky130A"
cases_dir="$(cd "$(dirname "$0")" && pwd)"
rm -rf "$work"; mkdir -p "$work"
run="$work/run"
lib="$run/wulk_sky130_fd_sc_hd__tt_025C_1v80.lib"

# A kit root whose sky130A mirrors the real one by links, except the file given.
fake_kit() {  # fake_kit RELATIVE_PATH REPLACEMENT
  local root="$work/kit" rel=$1 repl=$2
  mkdir -p "$root/sky130A"
  local dir; dir=$(dirname "$rel")
  # Link every top-level entry, then replace the path to the file by real folders down to it.
  for e in "$real"/*; do ln -s "$e" "$root/sky130A/$(basename "$e")"; done
  local cur="$root/sky130A" src="$real" part
  IFS=/ read -ra parts <<< "$dir"
  for part in "${parts[@]}"; do
    rm "$cur/$part"; mkdir "$cur/$part"
    for e in "$src/$part"/*; do ln -s "$e" "$cur/$part/$(basename "$e")"; done
    cur="$cur/$part"; src="$src/$part"
  done
  rm -f "$cur/$(basename "$rel")"
  [ -n "$repl" ] && cp "$repl" "$cur/$(basename "$rel")"
  echo "$root"
}

case "$case" in
  nokit)
    want="kit 'nokit' not found: no folder .*/nokit"
    args=(--pdk nokit) ;;
  wrong_root)
    want="kit root $work/no_such_root is not a folder"
    args=(--pdk-root "$work/no_such_root") ;;
  missing_kit_liberty)
    root=$(fake_kit libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib "")
    want="kit file missing: .*sky130_fd_sc_hd__tt_025C_1v80.lib"
    args=(--pdk-root "$root") ;;
  malformed_kit_liberty)
    root=$(fake_kit libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib "$cases_dir/malformed_kit.lib")
    want="in .*sky130_fd_sc_hd__tt_025C_1v80.lib, line 9"
    args=(--pdk-root "$root") ;;
  jobs_not_a_number)
    want="--jobs wants a whole number of at least 1, got 'abc'"
    args=(--jobs abc) ;;
  jobs_zero)
    want="--jobs wants a whole number of at least 1, got '0'"
    args=(--jobs 0) ;;
  run_folder_not_makeable)
    # A pseudo-filesystem where no folder can be made.
    run=/proc/wulk_run_folder_test
    want="cannot make run folder /proc/wulk_run_folder_test"
    args=() ;;
  stale_liberty)
    # An earlier run left its Liberty and listed it; this run fails (no such kit) and must leave
    # neither that Liberty nor one under the specification's library name.
    mkdir -p "$run"
    echo 'library (old) { }' > "$lib"
    echo 'library (older) { }' > "$run/older.lib"
    echo older.lib > "$run/wulk-run-outputs.txt"
    want="kit 'nokit' not found"
    args=(--pdk nokit) ;;
  model_section_missing)
    # A model library without the section the corner needs: the model deck cannot be written.
    root=$(fake_kit libs.tech/ngspice/sky130.lib.spice "$cases_dir/broken_models.lib.spice")
    want="section 'tt' not found in .*sky130.lib.spice \\(its sections: ss\\)"
    args=(--pdk-root "$root" --model-sets ngspice --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1 --jobs 2) ;;
  failed_ngspice)
    # A model library whose devices have no operating point: every ngspice run fails.
    root=$(fake_kit libs.tech/ngspice/sky130.lib.spice "$cases_dir/singular_models.lib.spice")
    want="characterise: .*jobs failed"
    args=(--pdk-root "$root" --model-sets ngspice --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_1 --jobs 2) ;;
  *) echo "unknown case $case"; exit 2 ;;
esac

out=$("$wulk" run --run "$run" ${args[@]+"${args[@]}"} 2>&1); status=$?
printf '%s\n' "$out" | tail -20
[ "$status" -eq 1 ] || { echo "BAD INPUT: exit status $status, wanted 1"; exit 1; }
printf '%s\n' "$out" | grep -E -q -- "$want" || { echo "BAD INPUT: no message matching '$want'"; exit 1; }
[ ! -e "$lib" ] || { echo "BAD INPUT: a Liberty was written or left: $lib"; exit 1; }
[ ! -e "$run/older.lib" ] || { echo "BAD INPUT: an earlier run's Liberty was left: $run/older.lib"; exit 1; }
echo "BAD INPUT $case: exit 1, message names it, no Liberty written"
