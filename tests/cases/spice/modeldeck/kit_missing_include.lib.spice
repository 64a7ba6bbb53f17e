* A library whose section includes a file that is not there.
.lib tt
.include "corners/tt.spice"
.include "no_such_file.spice"
.endl tt
