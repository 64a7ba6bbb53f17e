#!/usr/bin/env bash
# The main job as CI's fixture: `wulk run --run RUN_DIR` must end with exit 0 (every gate met), or
# with exit 3 where every miss is a leakage state whose total lies beyond limits.leakage_abs_nW from
# the kit's per-state value. Such a state is left out of the written Liberty and stands in the run's
# unmet.json with its measured error (docs/SPEC.md section 6); it is a listed miss, not an accuracy
# gate. Any other miss (kit median, unseen points, timed path, self-check, OpenSTA leakage, or a
# leakage split that disagrees with its independent run), an error, a crash or a miss missing from
# unmet.json fails the fixture.
#   main_run.sh WULK RUN_DIR
set -u
wulk=$1; run=$2
out=$("$wulk" run --run "$run" 2>&1); got=$?
printf '%s\n' "$out"
case $got in
  0) echo "main_run: PASS (every gate met)"; exit 0 ;;
  3) ;;
  *) echo "main_run: FAIL: wulk run ended with exit status $got"; exit 1 ;;
esac
misses=$(printf '%s\n' "$out" | grep -E '^MISS gate ')
[ -n "$misses" ] || { echo "main_run: FAIL: exit 3 without a MISS line"; exit 1; }
listed='^MISS gate leakage: figure leakage [^ ]+ when "[^"]+" total: leakage gate: ours [-+0-9.e]+ nW, kit [-+0-9.e]+ nW, '
other=$(printf '%s\n' "$misses" | grep -Ev "$listed")
if [ -n "$other" ]; then
  echo "main_run: FAIL: misses other than a leakage state's total against the kit:"
  printf '%s\n' "$other"
  exit 1
fi
[ -f "$run/unmet.json" ] || { echo "main_run: FAIL: no $run/unmet.json"; exit 1; }
n=0
while IFS= read -r line; do
  name=$(printf '%s\n' "$line" | sed -E 's/^MISS gate leakage: figure (leakage [^ ]+ when "[^"]+" total): .*/\1/')
  grep -qF "\"name\": \"$(printf '%s' "$name" | sed 's/"/\\"/g')\"" "$run/unmet.json" ||
    { echo "main_run: FAIL: '$name' is not in $run/unmet.json"; exit 1; }
  n=$((n + 1))
done <<< "$misses"
echo "main_run: PASS with $n listed misses (leakage state totals against the kit, left out and in $run/unmet.json)"
