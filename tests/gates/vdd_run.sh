#!/usr/bin/env bash
# The VDD sweep as CI's fixture: `wulk vdd --run RUN_DIR` must end with exit 0 (every gate met), or
# with exit 3 where every miss is a fit (gate vdd-fit) of an arc that lost sample voltages to gate c:
# the specification (docs/SPEC.md section 10) leaves a voltage at which an arc misses gate c out of
# that arc's fit and lists it; an arc left with fewer voltages than the form's parameters, or whose
# remaining voltages the form cannot fit, is not written and stands in the run's unmet.json with
# the gate c rows that took its voltages. Any other miss (a fit on all four voltages, the unseen
# voltages, gate g at the target, the timed path), an error, a crash, a miss missing from
# unmet.json, or a run without its report fails the fixture.
#   vdd_run.sh WULK RUN_DIR
set -u
wulk=$1; run=$2
out=$("$wulk" vdd --run "$run" 2>&1); got=$?
printf '%s\n' "$out"
case $got in
  0|3) ;;
  *) echo "vdd_run: FAIL: wulk vdd ended with exit status $got"; exit 1 ;;
esac
for f in vdd_report.md vdd_plot.svg unmet.json vdd_measurements.json; do
  [ -s "$run/$f" ] || { echo "vdd_run: FAIL: no $run/$f"; exit 1; }
done
[ "$got" = 0 ] && { echo "vdd_run: PASS (every gate met)"; exit 0; }
misses=$(printf '%s\n' "$out" | grep -E '^MISS gate ')
[ -n "$misses" ] || { echo "vdd_run: FAIL: exit 3 without a MISS line"; exit 1; }
listed='^MISS gate vdd-fit: arc [^ ]+: '
other=$(printf '%s\n' "$misses" | grep -Ev "$listed")
if [ -n "$other" ]; then
  echo "vdd_run: FAIL: misses other than fits of arcs that lost sample voltages to gate c:"
  printf '%s\n' "$other"
  exit 1
fi
n=0
while IFS= read -r line; do
  arc=$(printf '%s\n' "$line" | sed -E 's/^MISS gate vdd-fit: arc ([^ ]+): .*/\1/')
  grep -qF "\"name\": \"$arc\"" "$run/unmet.json" || { echo "vdd_run: FAIL: '$arc' is not in $run/unmet.json"; exit 1; }
  # The voltages gate c left out of its fit stand in unmet.json as figure rows of that arc; a fit
  # miss of an arc that kept all its voltages is not of the listed kind.
  grep -qE "\"name\": \"ss_[^ ]+ $arc " "$run/unmet.json" ||
    { echo "vdd_run: FAIL: '$arc' missed the fit on every sample voltage (no gate c row in $run/unmet.json)"; exit 1; }
  n=$((n + 1))
done <<< "$misses"
echo "vdd_run: PASS with $n listed misses (fits of arcs that lost sample voltages to gate c, in $run/unmet.json)"
