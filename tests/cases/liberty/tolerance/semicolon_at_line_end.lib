/* Tolerance test: no ";" at the end of a line (vendor libraries; Yosys has the same case in tests/liberty/semicolmissing.lib). */
library (tol_b) {
    time_unit : "1ns"
    capacitive_load_unit (1, pf)
    cell (c1) {
        area : 2.5
        pin (A) {
            direction : input
            capacitance : 0.001;
        }
    }
}
