# Characterisation cases of `wulk char` on the kit cells (ngspice with the kit's combined models).
# Each runs in its own folder under the build tree. The leakage case runs one ngspice session (about
# 6 s); the failing cases stop before any ngspice run.
set(WULK_CHAR_CASES ${CMAKE_CURRENT_SOURCE_DIR}/cases/char)
set(WULK_CHAR_RUNS ${CMAKE_BINARY_DIR}/char_runs)

include(${CMAKE_CURRENT_SOURCE_DIR}/cases/expect.cmake)

function(wulk_char_case name expect_rc expect_regex)
  wulk_expect_case(${name} "char" ${expect_rc} "${expect_regex}" ${ARGN})
endfunction()

set(INV sky130_fd_sc_hd__lpflow_clkinvkapwr_1)
wulk_char_case(char.leakage.clkinvkapwr 0
               "when \"!A\": total [0-9.e+-]+ nW[^\n]*\n[^\n]*KAPWR: i -[0-9.e+-]+ A, power \\+[0-9.e+-]+ W[^\n]*\n.*when \"A\": total"
               char --cell ${INV} --do leakage --run ${WULK_CHAR_RUNS}/leakage)
wulk_char_case(char.wrong_kit 1 "kit 'nokit' not found"
               char --cell ${INV} --pdk nokit --run ${WULK_CHAR_RUNS}/nokit)
wulk_char_case(char.missing_netlist 1 "cannot read file [^\n]*no_such_netlist.spice"
               char --cell ${INV} --netlist ${WULK_CHAR_CASES}/no_such_netlist.spice --run ${WULK_CHAR_RUNS}/nonetlist)
wulk_char_case(char.netlist_without_cell 1 "no .subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
               char --cell ${INV} --netlist ${WULK_CHAR_CASES}/rc_cells.spice --run ${WULK_CHAR_RUNS}/nocell)
wulk_char_case(char.unknown_model_set 1 "no key 'kit.models.nomodels'"
               char --cell ${INV} --models nomodels --run ${WULK_CHAR_RUNS}/nomodels)
wulk_char_case(char.unknown_cell 1 "no cell sky130_fd_sc_hd__no_such_cell"
               char --cell sky130_fd_sc_hd__no_such_cell --run ${WULK_CHAR_RUNS}/nosuchcell)

# Slow input ramps on the arc sweep: one ngspice session per case with the kit's models (trimmed to
# the cell's devices), one point at the largest transition and load, the driver waveform 1.25x and 2x slower.
# The 1.25x ramp once aborted ngspice with "Timestep too small" (fixed steps ending 1e-22 s short of
# a ramp corner).
add_executable(wulk_slow_ramp_case ${WULK_CHAR_CASES}/slow_ramp_case.cc)
target_link_libraries(wulk_slow_ramp_case PRIVATE wulkcore)
foreach(_cell clkinvkapwr_1 clkbufkapwr_1)
  foreach(_scale 1.25 2)
    add_test(NAME char.slow_ramp.${_cell}.x${_scale}
             COMMAND wulk_slow_ramp_case --cell sky130_fd_sc_hd__lpflow_${_cell} --ramp-scale ${_scale}
                     --run ${WULK_CHAR_RUNS}/slow_ramp_${_cell}_x${_scale})
    set_tests_properties(char.slow_ramp.${_cell}.x${_scale} PROPERTIES LABELS char FAIL_REGULAR_EXPRESSION "FAIL")
  endforeach()
endforeach()
