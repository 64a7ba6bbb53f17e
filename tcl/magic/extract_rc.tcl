# Extraction of one standard cell's parasitic resistance and capacitance in Magic batch mode (magic
# -dnull -noconsole -rcfile <kit magicrc>), after extract.tcl has run in the same folder on the same
# layout copy. Driven by a small script in the work folder that sets these variables and sources this file:
#   wulk_cell  cell name; <wulk_cell>.mag lies in the current folder (a copy of the kit layout, so that
#              Magic writes its .ext, .sim, .nodes and .res.ext files here and never into the kit)
#   wulk_rc    path of the netlist with parasitic resistance and capacitance to write, as Magic's
#              extresist gives it (Wulk corrects its capacitance afterwards)
# Prints "WULK_DONE" on success or "WULK_ERROR <message>" on any error, and quits. extresist prints
# "Total Nets: N" and "Nets extracted: M (...)", which Wulk reads from the log.

proc wulk_extract_rc {} {
    global wulk_cell wulk_rc
    if {![file exists ${wulk_cell}.mag]} {
        error "no layout ${wulk_cell}.mag in [pwd]"
    }
    load $wulk_cell
    if {[cellname list self] ne $wulk_cell} {
        error "loaded cell is '[cellname list self]', not '$wulk_cell'"
    }
    extract all
    # extresist reads the .sim and .nodes files that ext2sim writes (with the node labels), and finds
    # the cell to work on under the box, which "select top cell" puts around the whole cell. With
    # tolerance 10 every net of these cells is extracted; Wulk requires the log's "Nets extracted" to
    # equal its "Total Nets".
    ext2sim labels on
    ext2sim
    select top cell
    extresist tolerance 10
    extresist all
    # The LVS settings, then cthresh 0 (every coupling and substrate capacitance) and the resistor
    # networks of extresist's .res.ext file.
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $wulk_rc
}

if {[catch wulk_extract_rc msg]} {
    puts "WULK_ERROR $msg"
} else {
    puts "WULK_DONE"
}
quit -noprompt
