/* Reads into Wulk's model (Wulk does not check pin references), but OpenSTA warns that the
   timing group's related_pin names no pin of the cell: wulk parse-time must say FAIL. */
library (w) {
    cell (c) {
        pin (A) {
            direction : input;
            capacitance : 0.001;
        }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "Z";
            }
        }
    }
}
