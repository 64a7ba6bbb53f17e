// Must fail gate b: the module is cut off in the middle of a statement.
module clock_fanout (clk, en_n, d, clk_a, clk_b, clk_n, en, d_buf, d_n);
  input clk, en_n, d;
  output clk_a, clk_b, clk_n, en, d_buf, d_n;
  assign clk_a = ~~
