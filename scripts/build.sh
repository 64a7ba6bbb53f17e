#!/usr/bin/env bash
# Configures and builds Wulk into build/ (or $WULK_BUILD), with no native-CPU tuning flag.
#   build.sh [TARGET...]   targets to build (default: all, unit tests included); $WULK_JOBS compile jobs
set -euo pipefail
cd "$(dirname "$0")/.."
build="${WULK_BUILD:-build}"
jobs="${WULK_JOBS:-$(nproc)}"
cmake -S . -B "$build" -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
targets=()
for t in "$@"; do targets+=(--target "$t"); done
cmake --build "$build" -j "$jobs" ${targets[@]+"${targets[@]}"}
