#!/usr/bin/env bash
# The test command: builds Wulk, runs every CTest case (unit tests, the main job as a fixture, the
# sign-off gates and the planted faults), then prints the run's figures and the unmet list.
set -uo pipefail
cd "$(dirname "$0")/.."
bash scripts/build.sh || { echo "build failed"; exit 1; }
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
build="${WULK_BUILD:-build}"
jobs="${WULK_JOBS:-$(nproc)}"

( cd "$build" && ctest --output-on-failure -j "$jobs" ) | tee "$build/ctest.out"
ctest_status=${PIPESTATUS[0]}

run="$build/ci-run"
echo
if [ -f "$run/report.md" ]; then
  echo "=== report of the CTest main-job run ($run/report.md) ==="
  cat "$run/report.md"
else
  echo "=== no report: the main-job run did not finish ($run/report.md missing) ==="
  ctest_status=1
fi
vdd="$build/ci-vdd"
echo
if [ -f "$vdd/vdd_report.md" ]; then
  echo "=== report of the CTest VDD-sweep run ($vdd/vdd_report.md) ==="
  cat "$vdd/vdd_report.md"
else
  echo "=== no VDD report: the VDD-sweep run did not finish ($vdd/vdd_report.md missing) ==="
  ctest_status=1
fi
echo
"$build/wulk" unmet --run "$run" --run "$vdd" || ctest_status=1

summary=$(grep -E 'tests passed, [0-9]+ tests failed out of [0-9]+' "$build/ctest.out" | tail -1)
if [ -n "$summary" ]; then
  total=$(echo "$summary" | sed -E 's/.*out of ([0-9]+).*/\1/')
  failed=$(echo "$summary" | sed -E 's/.*passed, ([0-9]+) tests failed.*/\1/')
  echo
  echo "ctest: $((total - failed)) passed, $failed failed"
else
  echo "ctest printed no summary line"
  ctest_status=1
fi
exit $ctest_status
