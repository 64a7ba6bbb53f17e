* Model deck: section TT of @KIT@/kit.lib.spice, only what these netlists use:
*   @KIT@/cell.spice
*   @KIT@/cell_ext.spice
* Devices: dfast nfet_wrap Pfet_Hvt res_poly
* Written by Wulk (spice::ModelDeck). Each part names the kit file and line it stands at.
.lib TT
* @KIT@/kit.lib.spice, line 7
.param Mc_Switch=0
* @KIT@/corners/tt.spice, line 2
.option scale=1.0u
* @KIT@/corners/tt.spice, line 3
.include "@KIT@/params/deep.spice"
* @KIT@/corners/tt.spice, line 4
.include "@KIT@/params/base.spice"
* @KIT@/corners/tt.spice, line 5
.param
+ corner_shift = {base_shift * 2}  ; Units: volt
+ unused_shift = 7
* @KIT@/corners/tt.spice, line 9
.include "@KIT@/models/nfet_wrap.spice"
* @KIT@/corners/tt.spice, line 10
.include "@KIT@/models/nfet_core.spice"
* @KIT@/corners/tt.spice, line 11
.include "@KIT@/models/nfet_bins.spice"
* @KIT@/corners/tt.spice, line 12
.include "@KIT@/models/pfet.spice"
* @KIT@/extra.lib.spice, line 3
.param res_scale = 1.5
* @KIT@/extra.lib.spice, line 4
.include "@KIT@/models/res.spice"
* @KIT@/kit.lib.spice, line 11
.lib "@KIT@/extra.lib.spice" diode_tt
.endl TT
