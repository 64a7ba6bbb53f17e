library (e2) {
    time_unit : "1ns";
    cell (c1) {
        area : 2.5;
        pin (A) {
            direction : input;
        }

}
