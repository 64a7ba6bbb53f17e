#!/usr/bin/env bash
# Stands in for wulk in the main_run.sh cases: `fake_wulk.sh run --run DIR` prints DIR/log.txt and
# ends with the exit status in DIR/status.
cat "$3/log.txt"; exit "$(cat "$3/status")"
