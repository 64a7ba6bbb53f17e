#!/usr/bin/env python3
"""Writes a copy of the specification with one change, for the VDD sweep's must-fail cases:
   vdd_spec_variant.py SPEC OUT CHANGE
CHANGE is one of: target_1v80 (the target voltage above the samples), two_samples (only the first
two sample voltages), unseen_1v20 (an unseen voltage below the samples)."""
import json
import sys

spec, out, change = sys.argv[1:4]
s = json.load(open(spec))
f = s["vdd_fit"]
if change == "target_1v80":
    f["target"]["voltage_V"] = 1.80
elif change == "two_samples":
    f["samples"] = f["samples"][:2]
    f["grid_sample_V"] = f["samples"][0]["voltage_V"]
elif change == "unseen_1v20":
    f["unseen_voltages"][0]["voltage_V"] = 1.20
else:
    sys.exit("unknown change " + change)
json.dump(s, open(out, "w"), indent=2)
