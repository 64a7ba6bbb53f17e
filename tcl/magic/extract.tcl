# Extraction of one standard cell in Magic batch mode (magic -dnull -noconsole -rcfile <kit magicrc>).
# Driven by a small script in the work folder that sets these variables and sources this file:
#   wulk_cell   cell name; <wulk_cell>.mag must lie in the current folder (a copy of the kit layout,
#               so that Magic writes its .ext file here and never into the kit)
#   wulk_lvs    path of the device-only netlist to write (for LVS)
#   wulk_conly  path of the netlist with parasitic capacitance only to write
# Prints "WULK_ABUTMENT_UM <width> <height>" from the FIXED_BBOX property (the abutment box), then
# "WULK_DONE" on success or "WULK_ERROR <message>" on any error, and quits. The resistance is
# extracted by extract_rc.tcl in a second Magic run.

proc wulk_extract {} {
    global wulk_cell wulk_lvs wulk_conly
    if {![file exists ${wulk_cell}.mag]} {
        error "no layout ${wulk_cell}.mag in [pwd]"
    }
    load $wulk_cell
    if {[cellname list self] ne $wulk_cell} {
        error "loaded cell is '[cellname list self]', not '$wulk_cell'"
    }
    if {[catch {property FIXED_BBOX} fixed] || [llength $fixed] != 4} {
        error "cell $wulk_cell has no FIXED_BBOX property (abutment box)"
    }
    # FIXED_BBOX is in internal units; with the box set in internal units, "units microns" makes
    # Magic itself convert the size to um.
    units internal
    box values {*}$fixed
    units microns
    puts "WULK_ABUTMENT_UM [box width] [box height]"

    extract all

    # Device-only netlist: the LVS settings (no parasitics, top cell as .subckt, ports by label).
    ext2spice lvs
    ext2spice -o $wulk_lvs

    # Same settings, then cthresh 0: "ext2spice lvs" sets cthresh to infinity, so every coupling
    # and substrate capacitance is written only after resetting it.
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $wulk_conly
}

if {[catch wulk_extract msg]} {
    puts "WULK_ERROR $msg"
} else {
    puts "WULK_DONE"
}
quit -noprompt
