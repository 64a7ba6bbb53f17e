# Netgen comparison of an extracted cell with a schematic, and the schematic device that Netgen
# matched to each extracted device (netgen -batch source <driver>). The driver in the work folder
# sets these variables and sources this file:
#   wulk_layout     extracted (device-only) netlist
#   wulk_schematic  schematic netlist
#   wulk_cell       cell (subcircuit) name in both
#   wulk_setup      the kit's Netgen setup file
#   wulk_report     report file to write
#   wulk_elements   Netgen's names of the extracted devices, "<model>:<name without the X>"
# Prints one line per device, "WULK_MATCH <element> <schematic element>" or "WULK_NOMATCH <element>
# <Netgen's message>" (a device that Netgen merged with a parallel one has no element of its own),
# then "WULK_DONE"; "WULK_ERROR <message>" when the comparison itself fails to run.

if {[catch {
    lvs "$wulk_layout $wulk_cell" "$wulk_schematic $wulk_cell" $wulk_setup $wulk_report
} msg]} {
    puts "WULK_ERROR $msg"
} else {
    foreach e $wulk_elements {
        if {[catch {matching element $e} m]} {
            puts "WULK_NOMATCH $e $m"
        } else {
            puts "WULK_MATCH $e $m"
        }
    }
    puts "WULK_DONE"
}
