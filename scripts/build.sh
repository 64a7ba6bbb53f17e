#!/usr/bin/env bash
# Configures and builds Wulk into build/ (or $WULK_BUILD), with no native-CPU tuning flag.
set -euo pipefail
cd "$(dirname "$0")/.."
build="${WULK_BUILD:-build}"
jobs="${WULK_JOBS:-$(nproc)}"
cmake -S . -B "$build" -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
cmake --build "$build" -j "$jobs"
