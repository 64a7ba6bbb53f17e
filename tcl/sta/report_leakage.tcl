# Leakage of one instance held in one state (part of gate g): OpenSTA's report_power for instance
# u1 of a one-cell design whose input ports are held by set_case_analysis; no clock is defined.
# Run as `sta -no_init -no_splash -exit FILE` where FILE sets these variables and sources this script:
#   wulk_liberty  Liberty file     wulk_verilog  one-instance netlist (instance u1)   wulk_top  its top
#   wulk_state    list of {port value} pairs, value 0 or 1
#   wulk_out      file for the report (report_power -instances u1 -format json)
# Reads are captured and printed (a Warning or Error line fails the run, judged in C++); the last
# line is WULK_LEAKAGE_END.
#
# What OpenSTA 3.1.0 does with leakage, found by running it on the Liberties in
# tests/cases/sta/leakage/ (tests/unit/sta/StaLeakageTest.cc holds each case and its figure):
# - a leakage_power group whose related_pg_pin is a pg_pin of pg_type other than primary_power
#   (backup_power KAPWR, nwell VPB, pwell VNB, primary_ground VGND) is dropped without a word;
# - the groups left are taken per related_pg_pin (none counts as one more pin): of the groups whose
#   `when` is true in the held state, the last one in the file is used, and the pins are summed;
# - an unconditional group is ignored beside conditional ones; cell_leakage_power is used only
#   where no group's `when` is true;
# - where no group of a pin has a true `when`, every group of that pin counts with a duty of 0.5
#   and cell_leakage_power with the rest, even with the inputs held by set_case_analysis.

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

foreach var {wulk_liberty wulk_verilog wulk_top wulk_out} {
  if {![info exists $var] || [set $var] eq ""} { error "report_leakage.tcl: variable $var is not set" }
}
if {![info exists wulk_state]} { error "report_leakage.tcl: variable wulk_state is not set" }

wulk_captured liberty [list read_liberty $wulk_liberty]
wulk_captured verilog [list read_verilog $wulk_verilog]
wulk_captured link_design [list link_design $wulk_top]
foreach pair $wulk_state {
  lassign $pair port value
  wulk_captured "case $port=$value" [list set_case_analysis $value [get_ports $port]]
}
puts "WULK_REPORT $wulk_out"
sta::redirect_file_begin $wulk_out
set rc [catch {report_power -instances [get_cells u1] -format json -digits 8} msg]
sta::redirect_file_end
if {$rc != 0} { error $msg }
puts "WULK_LEAKAGE_END"
