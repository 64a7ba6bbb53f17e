#!/bin/bash
# Regenerates the Netgen report fixtures of tests/fixtures/layout/ from real runs of the installed
# Magic and Netgen on sky130_fd_sc_hd__lpflow_clkbufkapwr_1 (and the inverter for the wrong-cell
# case). Usage: make_fixtures.sh WULK SCRATCH_DIR
# Each fixture is the report file that `netgen -batch lvs` wrote, unchanged, except the last three,
# which are made from the match report as their names say.
set -euo pipefail
wulk=$1 scratch=$2
here=$(cd "$(dirname "$0")" && pwd)
fix=$here/../../fixtures/layout
buf=sky130_fd_sc_hd__lpflow_clkbufkapwr_1 inv=sky130_fd_sc_hd__lpflow_clkinvkapwr_1
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
rm -rf "$scratch"
mkdir -p "$scratch" "$fix"
for c in $buf $inv; do
  "$wulk" extract --cell $c --run "$scratch" > /dev/null
  "$wulk" lvs --cell $c --run "$scratch" > /dev/null
  cp "$scratch/lvs-$c/$c.sch.spice" "$scratch/$c.sch.spice"
done
cd "$scratch"
lvs() {  # lvs NAME CELL LAYOUT SCHEMATIC
  netgen -batch lvs "$3 $2" "$4 $2" "$setup" "$1.out" > "$1.stdout" 2>&1
  cp "$1.out" "$fix/$1.out"
}
# Variants of the schematic and the extracted netlist, one change each.
sed 's/^\(X1 X a_75_212# KAPWR VPB sky130_fd_pr__pfet_01v8_hvt\) w=790000u/\1 w=800000u/' $buf.sch.spice > wider.sch.spice
sed 's/^X1 X a_75_212#/X1 X A/' $buf.sch.spice > rewired.sch.spice
grep -v '^X3 ' $buf.sch.spice > fewer.sch.spice
# The port short as Magic writes it when the VPWR rail touches the KAPWR strip: KAPWR merged into VPWR.
sed -e "s/^\.subckt $buf A KAPWR VGND VNB VPB VPWR X\$/.subckt $buf A VGND VNB VPB VPWR X/" \
    -e '/^X/s/ KAPWR / VPWR /g' $buf.lvs.spice > shorted.lvs.spice
sed -e "s/^\.subckt $buf A KAPWR /.subckt $buf KAPWR A /" $buf.lvs.spice > swapped.lvs.spice
for f in wider rewired fewer; do cmp -s $buf.sch.spice $f.sch.spice && { echo "$f unchanged"; exit 1; }; done
for f in shorted swapped; do cmp -s $buf.lvs.spice $f.lvs.spice && { echo "$f unchanged"; exit 1; }; done

lvs match_clkbuf $buf $buf.lvs.spice $buf.sch.spice
lvs match_clkinv $inv $inv.lvs.spice $inv.sch.spice
lvs property_error $buf $buf.lvs.spice wider.sch.spice
lvs net_mismatch $buf $buf.lvs.spice rewired.sch.spice
lvs device_count $buf $buf.lvs.spice fewer.sch.spice
lvs port_short $buf shorted.lvs.spice $buf.sch.spice
lvs port_order $buf swapped.lvs.spice $buf.sch.spice
cp $buf.lvs.spice "$fix/clkbuf.lvs.spice"
cp shorted.lvs.spice "$fix/clkbuf_shorted.lvs.spice"
cp $buf.conly.spice "$fix/clkbuf.conly.spice"
cp $buf.rc-magic.spice "$fix/clkbuf.rc-magic.spice"
cp $inv.conly.spice "$fix/clkinv.conly.spice"
cp $inv.rc-magic.spice "$fix/clkinv.rc-magic.spice"
cp $inv.lvs.spice "$fix/clkinv.lvs.spice"
# Netgen's stdout of the device correspondence with the kit CDL (WULK_MATCH lines).
cp cdl-$inv/netgen-cdl.stdout "$fix/cdl_match_clkinv.stdout"

# Made from the match report: cut just before its "Final result:" line, emptied, and garbled
# (letters rotated by 13, so no keyword survives).
n=$(grep -n '^Final result:' "$fix/match_clkbuf.out" | tail -1 | cut -d: -f1)
head -n "$((n - 1))" "$fix/match_clkbuf.out" > "$fix/truncated.out"
: > "$fix/empty.out"
tr 'A-Za-z' 'N-ZA-Mn-za-m' < "$fix/match_clkbuf.out" > "$fix/garbled.out"
echo "fixtures written to $fix"
