* Divider: 1.8 V over 1k and 2k; writes the op result; a template whose CPU probe DeckTemplate fills
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source ok.cir
shell sh {{NGSPICE_CPU_PROBE}}
op
wrdata ok.txt i(v1) v(b)
quit 0
.endc
.end
