# Gate e (timed path): times the chain from input port to output port in OpenSTA.
# Run as `sta -no_init -no_splash -exit FILE` where FILE sets these variables and sources this script:
#   wulk_liberty  Liberty file        wulk_verilog  chain netlist     wulk_top  its top module
#   wulk_sdc      SDC of the path     wulk_spef     SPEF of its nets  wulk_out  folder for the reports
#   wulk_in_port  the path's input port              wulk_out_port  its output port
# Writes, in wulk_out: rise.json and fall.json (report_checks -format json of the path starting with
# a rising / falling input), rise.txt and fall.txt (the same in format full_clock_expanded) and
# chain.sdf (write_sdf). Every read is captured and printed (a Warning or Error line fails the run,
# judged in C++); the last line is WULK_TIMED_PATH_END.

proc wulk_captured {what command} {
  puts "WULK_STEP_BEGIN $what"
  flush stdout
  sta::redirect_string_begin
  set rc [catch {uplevel #0 $command} msg]
  set text [sta::redirect_string_end]
  if {$text ne ""} { puts -nonewline $text }
  puts "WULK_STEP_END $what"
  flush stdout
  if {$rc != 0} { error $msg }
}

foreach var {wulk_liberty wulk_verilog wulk_top wulk_sdc wulk_spef wulk_out wulk_in_port wulk_out_port} {
  if {![info exists $var] || [set $var] eq ""} { error "timed_path.tcl: variable $var is not set" }
}

wulk_captured liberty [list read_liberty $wulk_liberty]
wulk_captured verilog [list read_verilog $wulk_verilog]
wulk_captured link_design [list link_design $wulk_top]
wulk_captured sdc [list read_sdc $wulk_sdc]
wulk_captured spef [list read_spef $wulk_spef]

# Runs one report command with its output going to `file`; a Tcl error is raised again after the
# file is closed, so sta exits non-zero before the end marker.
proc wulk_report {file command} {
  puts "WULK_REPORT $file"
  sta::redirect_file_begin $file
  set rc [catch {uplevel #0 $command} msg]
  sta::redirect_file_end
  if {$rc != 0} { error $msg }
}

foreach edge {rise fall} {
  set from [list -${edge}_from [get_ports $wulk_in_port] -to [get_ports $wulk_out_port] -path_delay max]
  wulk_report [file join $wulk_out $edge.json] [concat report_checks $from [list -format json]]
  wulk_report [file join $wulk_out $edge.txt] [concat report_checks $from \
    [list -format full_clock_expanded -fields {slew cap input_pin} -digits 4]]
}
wulk_captured write_sdf [list write_sdf -no_timestamp -digits 6 [file join $wulk_out chain.sdf]]
puts "WULK_TIMED_PATH_END"
