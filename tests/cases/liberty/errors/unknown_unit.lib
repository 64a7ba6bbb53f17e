library (e5) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    current_unit : "1parsec";
}
