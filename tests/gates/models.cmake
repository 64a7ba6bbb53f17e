# Model deck check (label `models`; needs ngspice and the kit): for each cell of spec.json and each
# model set compared, the same transient on the kit's whole model section and on the deck that
# spice::ModelDeck trims from it must agree within relative 1e-6 (tests/models/ModelDeckKitTest.cc).
# Its own executable, so that the unit tests stay free of kit runs. One run folder per case under
# model_deck_runs/ of the build folder; each case prints the load times ngspice measured.
add_executable(wulk_model_deck_kit ${CMAKE_CURRENT_SOURCE_DIR}/models/ModelDeckKitTest.cc)
target_link_libraries(wulk_model_deck_kit PRIVATE wulkcore GTest::gtest GTest::gtest_main)
target_compile_definitions(wulk_model_deck_kit PRIVATE WULK_MODEL_DECK_RUNS="${CMAKE_BINARY_DIR}/model_deck_runs")
gtest_discover_tests(wulk_model_deck_kit DISCOVERY_TIMEOUT 60 PROPERTIES LABELS models)
