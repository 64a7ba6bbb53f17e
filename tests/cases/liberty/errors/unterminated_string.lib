library (e1) {
    cell (c1) {
        pin (A) {
            function : "(A&B;
        }
    }
}
