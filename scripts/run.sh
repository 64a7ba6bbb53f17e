#!/usr/bin/env bash
# The main job: builds Wulk, characterises the release's cells at the specification's corner and
# prints the report. Extra arguments go to `wulk run` (see `build/wulk run --help`).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/build.sh
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
build="${WULK_BUILD:-build}"
"$build/wulk" run --run runs/main "$@"
echo
cat runs/main/report.md
echo
"$build/wulk" unmet --run runs/main
