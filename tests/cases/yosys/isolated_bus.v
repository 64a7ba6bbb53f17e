// Gate b (Yosys) design: a bus leaving a power domain that can be switched off, isolated at the
// receiving side. While `sleep` is high the sending side's outputs float; bus `a` is clamped to 0
// (y = a & ~sleep) and bus `b` to 1 (z = b | sleep), and an enable crosses inverted. Each output
// bit is a function of two inputs, or one, that an isolation cell or an inverter computes alone;
// no output is an input passed through (ABC puts no cell on a plain wire).
module isolated_bus (sleep, a, b, en, y, z, en_n);
  input sleep;
  input [3:0] a;
  input [1:0] b;
  input en;
  output [3:0] y;
  output [1:0] z;
  output en_n;
  assign y = a & {4{~sleep}};
  assign z = b | {2{sleep}};
  assign en_n = ~en;
endmodule
