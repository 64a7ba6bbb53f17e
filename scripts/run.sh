#!/usr/bin/env bash
# The main job: builds the wulk command (not the tests), characterises the release's cells at the
# specification's corner (`wulk run`, run folder runs/main), then runs the VDD sweep and writes the
# library at the target voltage (`wulk vdd`, run folder runs/vdd), and prints both reports and the
# unmet list. Extra arguments go to `wulk run` (see `build/wulk run --help`); $WULK_JOBS sets how many
# processes run at once (default: every core).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/build.sh wulk
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
build="${WULK_BUILD:-build}"
status=0
"$build/wulk" run --run runs/main "$@" || status=$?
# Exit 3: a gate missed; the Liberty holds the rest and the report says what was left out.
[ "$status" -eq 0 ] || [ "$status" -eq 3 ] || exit "$status"
vdd_status=0
"$build/wulk" vdd --run runs/vdd || vdd_status=$?
[ "$vdd_status" -eq 0 ] || [ "$vdd_status" -eq 3 ] || exit "$vdd_status"
echo
cat runs/main/report.md
echo
cat runs/vdd/vdd_report.md
echo
"$build/wulk" unmet --run runs/main --run runs/vdd
[ "$status" -ne 0 ] && exit "$status"
exit "$vdd_status"
