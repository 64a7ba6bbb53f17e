# Gate a (read check): reads each given Liberty, Verilog (then link_design), SPEF and SDF in
# OpenSTA, each read inside sta::redirect_string_begin/end so that everything the read prints is
# captured and printed between marker lines. Run as `sta -no_init -no_splash -exit FILE` where FILE
# sets the variables below and then sources this script (never from stdin: an error in a script
# read from stdin does not stop sta).
#   wulk_liberty  list of Liberty files (at least one)
#   wulk_verilog  Verilog netlist or ""     wulk_top  its top module (with wulk_verilog)
#   wulk_spef     SPEF file or ""           wulk_sdf  SDF file or ""
# The verdict is made in C++ (sta/StaLogVerdict) on what this prints: a Warning or Error line, a
# Tcl error (sta exits 1), a crash or a missing WULK_READ_CHECK_END line each fail the check.

foreach var {wulk_verilog wulk_top wulk_spef wulk_sdf} {
  if {![info exists $var]} { set $var "" }
}
if {![info exists wulk_liberty] || [llength $wulk_liberty] == 0} {
  error "read_check.tcl: no Liberty file given (variable wulk_liberty)"
}

# Runs one read command with its output captured; a Tcl error is printed after the captured text
# and raised again, so sta exits non-zero before the end marker.
proc wulk_captured_read {what command} {
  puts "WULK_READ_BEGIN $what"
  flush stdout
  sta::redirect_string_begin
  set rc [catch {uplevel #0 $command} msg]
  set text [sta::redirect_string_end]
  if {$text ne ""} { puts -nonewline $text }
  puts "WULK_READ_END $what"
  flush stdout
  if {$rc != 0} { error $msg }
}

foreach lib $wulk_liberty {
  wulk_captured_read "liberty" [list read_liberty $lib]
}

# OpenSTA 3.1.0 reads a cell with the same pin (or pg_pin) twice without a word; the duplicate is
# reported here as an Error line so that the verdict fails on it.
foreach cell [get_lib_cells */*] {
  set seen [dict create]
  set it [$cell liberty_port_iterator]
  while {[$it has_next]} {
    set name [get_name [$it next]]
    if {[dict exists $seen $name]} {
      puts "Error: liberty cell [get_name $cell] has pin $name more than once"
    }
    dict set seen $name 1
  }
  $it finish
}

if {$wulk_verilog ne ""} {
  if {$wulk_top eq ""} { error "read_check.tcl: wulk_verilog given without wulk_top" }
  wulk_captured_read "verilog" [list read_verilog $wulk_verilog]
  wulk_captured_read "link_design" [list link_design $wulk_top]
}
if {$wulk_spef ne ""} {
  wulk_captured_read "spef" [list read_spef $wulk_spef]
}
if {$wulk_sdf ne ""} {
  wulk_captured_read "sdf" [list read_sdf $wulk_sdf]
}
puts "WULK_READ_CHECK_END"
