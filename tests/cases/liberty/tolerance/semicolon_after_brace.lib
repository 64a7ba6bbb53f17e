/* Tolerance test: a ';' after a closing '}' (hand-edited libraries). */
library (tol_c) {
    cell (c1) {
        area : 2.5;
        pin (A) {
            direction : input;
        };
    };
};
