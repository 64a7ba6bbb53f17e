library (e4) {
    cell (c1) {
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_fall (t) {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.02");
                    values("1, 2", \
                           "3, x4");
                }
            }
        }
    }
}
