# Gate b, mapping: synthesis, then ABC maps onto the Liberty's cells, and stat sums the cells'
# area from the Liberty. Filled by wulk.
# The merged-SCL cache of abc (a folder in /tmp shared by every run of the user) stays off: each
# run converts the Liberty it is given, and runs side by side touch no common file.
libcache -scl -disable
read_liberty -lib {{LIBERTY}}
read_verilog {{DESIGN}}
synth -top {{TOP}} -flatten
abc -liberty {{LIBERTY}}
opt_clean -purge
stat -liberty {{LIBERTY}}
check -assert
write_verilog -noattr {{MAPPED}}
