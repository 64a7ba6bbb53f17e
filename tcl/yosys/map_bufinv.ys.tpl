# Gate b, buffer/inverter flow: synthesis to Yosys's internal gates, then $_NOT_ and $_BUF_ go to
# the Liberty's inverter and buffer through a techmap file, and insbuf puts the buffer on every
# wire that joins two ports directly. Used because ABC refuses a library of two cell classes
# ("Library with only 2 cell classes cannot be used."). Filled by wulk.
read_liberty -lib {{LIBERTY}}
read_verilog {{DESIGN}}
synth -top {{TOP}} -flatten
techmap -map {{TECHMAP}}
opt_clean -purge
insbuf -buf {{BUF_CELL}} {{BUF_IN}} {{BUF_OUT}}
opt_clean -purge
stat -liberty {{LIBERTY}}
check -assert
write_verilog -noattr {{MAPPED}}
