#!/bin/bash
# Runs inv_delay.sp twice, once on the extracted netlist with parasitics and once on the kit's
# schematic netlist, and prints both delays. Usage:
#   run_inv_delay.sh RUN_DIR PEX_NETLIST SCHEMATIC_NETLIST
# RUN_DIR is a scratch folder (outside the repository); $PDK_ROOT must point at the kit root.
set -euo pipefail
run=$1 pex=$2 sch=$3
here=$(cd "$(dirname "$0")" && pwd)
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
mkdir -p "$run"
# ngspice reads .spiceinit from its working folder; the kit's spinit sets the model compatibility mode.
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$run/.spiceinit"
status=0
for pair in "extracted:$pex" "schematic:$sch"; do
  label=${pair%%:*} netlist=$(cd "$(dirname "${pair#*:}")" && pwd)/$(basename "${pair#*:}")
  sed -e "s|{{MODELS}}|$models|" -e "s|{{NETLIST}}|$netlist|" -e "s|{{LABEL}}|$label|" \
    "$here/inv_delay.sp" > "$run/inv_delay_$label.sp"
  if (cd "$run" && ngspice -b "inv_delay_$label.sp" > "inv_delay_$label.out" 2>&1); then
    grep -E '^DELAY |^@m\.' "$run/inv_delay_$label.out"
  else
    echo "DELAY $label FAIL: ngspice failed, see $run/inv_delay_$label.out"
    status=1
  fi
done
exit $status
