* Step-input delay of sky130_fd_sc_hd__lpflow_clkinvkapwr_1 with a small load, for one netlist of
* the cell: the extracted one with parasitic capacitance or the kit's schematic one, each run on its
* own with this same deck. Filled by run_inv_delay.sh: {{MODELS}} kit model library,
* {{NETLIST}} netlist holding .subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_1, {{LABEL}} its name.

.lib {{MODELS}} tt
.include {{NETLIST}}
.temp 25

* Supplies at 1.8 V; KAPWR is the keep-alive supply that feeds the output stage.
VPWR vpwr 0 1.8
VKAPWR kapwr 0 1.8
VPB vpb 0 1.8
VGND vgnd 0 0
VNB vnb 0 0

* Input step: 10 ps edges, rising at 100 ps and falling at 1100 ps.
VA a 0 PWL(0 0 100p 0 110p 1.8 1100p 1.8 1110p 0)

XDUT a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_1
CLOAD y 0 2f

.control
set num_threads=1
* Device sizes as the simulator took them (m): both netlists name the pfet X0 and the nfet X1.
op
print @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[w] @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[l]
print @m.xdut.x1.msky130_fd_pr__nfet_01v8[w] @m.xdut.x1.msky130_fd_pr__nfet_01v8[l]
tran 0.5p 2n
meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
let tphl_ps = tphl * 1e12
let tplh_ps = tplh * 1e12
if tphl_ps > 0 & tplh_ps > 0
  echo "DELAY {{LABEL}} tphl_ps=$&tphl_ps tplh_ps=$&tplh_ps"
  quit 0
end
echo "DELAY {{LABEL}} FAIL: a delay was not measured"
quit 1
.endc
.end
