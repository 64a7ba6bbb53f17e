# Gate b, ABC flow: synthesis, then ABC maps onto the Liberty's cells. Filled by wulk.
read_liberty -lib {{LIBERTY}}
read_verilog {{DESIGN}}
synth -top {{TOP}} -flatten
abc -liberty {{LIBERTY}}
opt_clean -purge
stat -liberty {{LIBERTY}}
check -assert
write_verilog -noattr {{MAPPED}}
