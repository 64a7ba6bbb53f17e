* Linear stand-in cells with the kit cells' port order, for tests without device models.
* rc_inv: Y follows KAPWR - A through 10k (an inverting RC); 2 fF from A to VGND; 1 Meg from KAPWR
* to VGND, 2 Meg from VPB to VNB, and 1 uS * v(A) more from KAPWR to VGND (state-dependent leakage).
.subckt rc_inv A KAPWR VGND VNB VPB VPWR Y
E1 yi VGND KAPWR A 1
R1 yi Y 10k
CIN A VGND 2f
RKG KAPWR VGND 1meg
RBB VPB VNB 2meg
GKG KAPWR VGND A VGND 1u
.ends
* rc_buf: X follows A through 10k; 3 fF from A to VGND.
.subckt rc_buf A KAPWR VGND VNB VPB VPWR X
E1 xi VGND A VGND 1
R1 xi X 10k
CIN A VGND 3f
RKG KAPWR VGND 1meg
.ends
* rc_leaky_in: like rc_inv with 1 fF on A, plus 1 Meg from A to VGND (input source current when
* A is high).
.subckt rc_leaky_in A KAPWR VGND VNB VPB VPWR Y
E1 yi VGND KAPWR A 1
R1 yi Y 10k
CIN A VGND 1f
RIN A VGND 1meg
RKG KAPWR VGND 1meg
.ends
* rc_ao: X follows A through 10k (function A&(B|C) in the tests); a switch closed while C is high
* adds 10 fF on X, so the side states with C high are the slower ones. 2 fF from A, B and C to VGND.
.subckt rc_ao A B C KAPWR VGND VNB VPB VPWR X
E1 xi VGND A VGND 1
R1 xi X 10k
CIN A VGND 2f
CB B VGND 2f
CC C VGND 2f
S1 X xc C VGND swc
CX xc VGND 10f
RKG KAPWR VGND 1meg
.model swc sw vt=0.9 vh=0 ron=1 roff=1e12
.ends
