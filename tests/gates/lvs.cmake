# Layout gates: Magic extraction and Netgen LVS of the two cells (tests/cases/layout/lvs_case.sh).
# LVS of both cells must pass; every planted fault and every bad input must fail with its reason.
# Run folders lie under runs/ of the source tree (ignored by git), one per build folder.
get_filename_component(_lvs_build_name ${CMAKE_BINARY_DIR} NAME)
set(_lvs_root ${CMAKE_SOURCE_DIR}/runs/ctest-${_lvs_build_name}/layout)
set(_lvs_script ${CMAKE_CURRENT_SOURCE_DIR}/cases/layout/lvs_case.sh)
set(_lvs_cells sky130_fd_sc_hd__lpflow_clkbufkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_1)

foreach(_cell ${_lvs_cells})
  string(REGEX REPLACE "^sky130_fd_sc_hd__lpflow_" "" _short ${_cell})
  foreach(_case pass property short port_order)
    add_test(NAME lvs_${_case}_${_short}
             COMMAND ${_lvs_script} $<TARGET_FILE:wulk> ${_lvs_root} ${_case} ${_cell})
    set_tests_properties(lvs_${_case}_${_short} PROPERTIES LABELS "gate;layout")
  endforeach()
endforeach()

foreach(_case noreport garbled truncated empty crash nokit nomag nobbox badmag nocell nonetlist)
  add_test(NAME lvs_${_case}
           COMMAND ${_lvs_script} $<TARGET_FILE:wulk> ${_lvs_root} ${_case} sky130_fd_sc_hd__lpflow_clkinvkapwr_1)
  set_tests_properties(lvs_${_case} PROPERTIES LABELS "gate;layout")
endforeach()

add_test(NAME layout_inv_delay_extracted_vs_schematic
         COMMAND ${CMAKE_CURRENT_SOURCE_DIR}/cases/layout/inv_delay_case.sh $<TARGET_FILE:wulk> ${_lvs_root}/inv_delay)
set_tests_properties(layout_inv_delay_extracted_vs_schematic PROPERTIES LABELS "layout")

# R+C extraction (tests/cases/layout/extract_rc_case.sh): the netlist written for characterisation
# passes the capacitance check on every net and carries every device's CDL stress parameters; planted
# faults in copies of Wulk (tests/faults/capacitance_uncorrected.patch, stress_unannotated.patch) must
# make `wulk extract` fail on those checks. The copies use the compiler cache of fault_build_cache.
set(_rc_script ${CMAKE_CURRENT_SOURCE_DIR}/cases/layout/extract_rc_case.sh)
foreach(_cell ${_lvs_cells})
  string(REGEX REPLACE "^sky130_fd_sc_hd__lpflow_" "" _short ${_cell})
  add_test(NAME extract_rc_pass_${_short}
           COMMAND ${_rc_script} $<TARGET_FILE:wulk> ${CMAKE_SOURCE_DIR} ${_lvs_root}/rc pass ${_cell})
  set_tests_properties(extract_rc_pass_${_short} PROPERTIES LABELS "gate;layout")
endforeach()
foreach(_case uncorrected unannotated)
  add_test(NAME extract_rc_${_case}
           COMMAND ${_rc_script} $<TARGET_FILE:wulk> ${CMAKE_SOURCE_DIR} ${CMAKE_BINARY_DIR}/faults ${_case}
                   sky130_fd_sc_hd__lpflow_clkbufkapwr_1)
  set_tests_properties(extract_rc_${_case} PROPERTIES LABELS "gate;layout;fault" FIXTURES_REQUIRED fault_cache
                       TIMEOUT 3000)
endforeach()
