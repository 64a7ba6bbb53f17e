stand-in of a report for tests/gates/vdd_run.sh
