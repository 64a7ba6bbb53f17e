* rc_weak: an inverting RC like rc_inv (tests/cases/char/rc_cells.spice) behind 100k, for a test
* whose output crosses its slew thresholds but does not settle in the independent runs' window.
.subckt rc_weak A KAPWR VGND VNB VPB VPWR Y
E1 yi VGND KAPWR A 1
R1 yi Y 100k
CIN A VGND 2f
.ends
