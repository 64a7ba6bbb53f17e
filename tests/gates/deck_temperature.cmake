# Every ngspice deck the main job kept carries the kit's temperature: tests/gates/deck_temperature.sh
# reads the kit Liberty's nom_temperature itself and requires exactly one temperature setting equal
# to it in every circuit deck, and in every control deck with what it sources, under the run
# folder's characterisation (char/), unseen-point (unseen/), independent (independent/) and
# timed-path (timed_path/ of the main job, gate_e/ of the timed-path case) runs. Must-fail cases:
# a folder with one deck lacking .temp, one with .temp 27 and one control block overriding its
# circuit's .temp, among good decks.
set(WULK_EXPECT ${CMAKE_CURRENT_SOURCE_DIR}/gates/expect.sh)
set(_dt_script ${CMAKE_CURRENT_SOURCE_DIR}/gates/deck_temperature.sh)
set(_dt_cases ${CMAKE_CURRENT_SOURCE_DIR}/cases/deck_temperature)
set(_dt_kit kit:libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib)

add_test(NAME gate_deck_temperature
         COMMAND ${WULK_EXPECT} 0 "^deck temperature: PASS" --
                 ${_dt_script} ${_dt_kit} ${WULK_CI_RUN} char unseen independent timed_path gate_e gate_e_isolation)
set_tests_properties(gate_deck_temperature PROPERTIES FIXTURES_REQUIRED "ci_run;gate_e_run;gate_e_isolation_run"
                     LABELS gate)

add_test(NAME deck_temperature_cases_good
         COMMAND ${WULK_EXPECT} 0 "^deck temperature: PASS \\(2 circuit decks and 1 control decks at 25" --
                 ${_dt_script} ${_dt_cases}/kit25.lib ${_dt_cases}/good char independent)
add_test(NAME deck_temperature_fail_no_temp
         COMMAND ${WULK_EXPECT} 3 "^FAIL deck .*/bad/char/no_temp.cir: no .temp" --
                 ${_dt_script} ${_dt_cases}/kit25.lib ${_dt_cases}/bad char independent)
add_test(NAME deck_temperature_fail_temp_27
         COMMAND ${WULK_EXPECT} 3 "^FAIL deck .*/bad/independent/temp27.cir: temperature 27 in .*temp27.cir, line 3" --
                 ${_dt_script} ${_dt_cases}/kit25.lib ${_dt_cases}/bad char independent)
add_test(NAME deck_temperature_fail_control_override
         COMMAND ${WULK_EXPECT} 3 "^FAIL deck .*/bad/independent/override.sp \\(with what it sources\\): 2 temperature settings" --
                 ${_dt_script} ${_dt_cases}/kit25.lib ${_dt_cases}/bad char independent)
add_test(NAME deck_temperature_fail_missing_folder
         COMMAND ${WULK_EXPECT} 1 "^deck temperature: no folder .*/good/unseen" --
                 ${_dt_script} ${_dt_cases}/kit25.lib ${_dt_cases}/good char unseen)
add_test(NAME deck_temperature_fail_no_nom_temperature
         COMMAND ${WULK_EXPECT} 1 "^deck temperature: no nom_temperature in .*/good/char/sweep.cir" --
                 ${_dt_script} ${_dt_cases}/good/char/sweep.cir ${_dt_cases}/good char)
set_tests_properties(deck_temperature_cases_good deck_temperature_fail_no_temp deck_temperature_fail_temp_27
                     deck_temperature_fail_control_override deck_temperature_fail_missing_folder
                     deck_temperature_fail_no_nom_temperature PROPERTIES LABELS gate)
