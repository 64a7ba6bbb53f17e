# Reads one Liberty file with OpenSTA's read_liberty and prints how long that took and how many
# cells it holds. Run as: sta -no_init -exit tcl/sta/parse_time.tcl, with the Liberty path in
# the environment variable WULK_LIBERTY (OpenSTA passes no script arguments).
# Prints "parse_time: ok cells N seconds S" and exits 0, or "parse_time: FAIL ..." and exits 1.

if {![info exists ::env(WULK_LIBERTY)] || $::env(WULK_LIBERTY) eq ""} {
  puts "parse_time: FAIL WULK_LIBERTY is not set"
  exit 1
}
set lib_path $::env(WULK_LIBERTY)
if {![file readable $lib_path]} {
  puts "parse_time: FAIL cannot read $lib_path"
  exit 1
}
set t0 [clock microseconds]
if {[catch {read_liberty $lib_path} msg]} {
  puts "parse_time: FAIL read_liberty $lib_path: $msg"
  exit 1
}
set t1 [clock microseconds]
set cells [llength [get_lib_cells */*]]
if {$cells == 0} {
  puts "parse_time: FAIL read_liberty $lib_path gave no cells"
  exit 1
}
puts [format "parse_time: ok cells %d seconds %.3f" $cells [expr {($t1 - $t0) / 1e6}]]
exit 0
