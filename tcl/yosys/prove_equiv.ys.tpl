# Gate b, equivalence proof: the mapped netlist, with each cell's function read from the Liberty
# (read_liberty without -lib makes a module of each cell from its pins' `function`), against the
# design as written. miter -equiv joins the two on their ports; sat -prove-asserts looks for input
# values that make any output differ and prints "SUCCESS!" when there are none (the netlists are
# combinational, so one time step is the whole proof). Filled by wulk.
#
# The design is first written as an and-inverter graph (ASCII AIGER, port names as symbols), from
# which wulk reads the function of each output bit for the cell-class check.
read_verilog {{DESIGN}}
hierarchy -check -top {{TOP}}
proc
flatten
opt_clean
design -save rtl
techmap
aigmap
opt_clean -purge
write_aiger -ascii -symbols {{AIGER}}
design -load rtl
rename {{TOP}} gold
design -stash gold

read_liberty {{LIBERTY}}
read_verilog {{MAPPED}}
hierarchy -check -top {{TOP}}
flatten
rename {{TOP}} gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter
