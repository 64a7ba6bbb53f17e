#!/usr/bin/env bash
# A VDD sweep whose specification asks for what the fit refuses (a voltage outside the samples'
# range, fewer samples than parameters) must stop with exit 1 and MESSAGE, and write no Liberty.
#   vdd_refused.sh WULK SPEC CHANGE RUN_DIR MESSAGE
set -u
wulk=$1; spec=$2; change=$3; run=$4; message=$5
rm -rf "$run"; mkdir -p "$run"
python3 "$(dirname "$0")/vdd_spec_variant.py" "$spec" "$run/spec.json" "$change" || exit 1
"$(dirname "$0")/expect.sh" 1 "$message" -- "$wulk" vdd --spec "$run/spec.json" --run "$run/out" || exit 1
if ls "$run"/out/*.lib >/dev/null 2>&1; then echo "vdd_refused: FAIL: a Liberty was written"; exit 1; fi
echo "vdd_refused: PASS (refused, nothing written)"
