// Tolerance test: C++-style line comments (hand-edited libraries).
library (tol_d) {
    time_unit : "1ns"; // the time unit
    // a whole-line comment
    cell (c1) {
        area : 2.5; // the area
    }
}
