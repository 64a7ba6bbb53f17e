library (e3) {
    time_unit : "1ns";
    cell (c1) {
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (t) {
                    index_1("0.1, 0.2, 0.3");
                    index_2("0.01, 0.02, 0.03, 0.04");
                    values("1, 2, 3, 4", \
                           "5, 6, 7, 8", \
                           "9, 10, 11");
                }
            }
        }
    }
}
