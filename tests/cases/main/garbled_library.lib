/* A Liberty file cut off inside a cell group: the gates must refuse it, naming file and line. */
library ("wulk_garbled") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input"
