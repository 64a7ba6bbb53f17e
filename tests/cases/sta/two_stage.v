// Two stages of the STA test cells, for gate a's read checks of Verilog and SPEF.
module top (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_1 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u2 (.A(n1), .Y(out));
endmodule
