library (e6) {
    cell (c1) {
        pin (Y) {
            timing () {
                related_pin : "A";
                rise_transition (t) {
                    index_1("0.1, 0.2, 0.3");
                    index_2("0.01, 0.02");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
}
