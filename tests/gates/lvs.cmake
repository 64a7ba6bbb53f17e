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
