// Gate b (Yosys) design: a small clock tree and buffered / inverted fanout of inputs; every output
// is an input or its complement, so a library of one buffer and one inverter can implement it.
module clock_fanout (clk, en_n, d, clk_a, clk_b, clk_n, en, d_buf, d_n);
  input clk, en_n, d;
  output clk_a, clk_b, clk_n, en, d_buf, d_n;
  wire clk_root;
  assign clk_root = ~~clk;
  assign clk_a = clk_root;
  assign clk_b = ~clk_n;
  assign clk_n = ~clk_root;
  assign en = ~en_n;
  assign d_buf = d;
  assign d_n = ~d;
endmodule
