/* Tolerance test: no ';' before the closing '}' (hand-edited libraries). */
library (tol_a) {
    time_unit : "1ns";
    cell (c1) {
        area : 2.5
    }
    cell (c2) {
        pin (A) {
            direction : input;
            capacitance : 0.001 }
    }
}
