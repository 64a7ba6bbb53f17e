* p-channel model, written in upper case.
.MODEL PFET_HVT PMOS LEVEL=54 VTH0={-0.45 - MC_SWITCH*0.01}
