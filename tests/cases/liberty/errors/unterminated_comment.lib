library (e7) {
    time_unit : "1ns";
    /* a comment that never ends
    cell (c1) {
    }
}
