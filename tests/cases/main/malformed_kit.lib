/* A stand-in for the kit Liberty, made for the bad-input test: line 9 lacks its colon. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0, "pf");
    nom_voltage 1.8;
}
