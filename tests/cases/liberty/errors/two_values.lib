library (e9) {
    cell (c1) {
        area : 2.5 3.5;
    }
}
