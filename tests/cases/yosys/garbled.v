// Must fail gate b: the module is cut off in the middle of a statement.
module isolated_bus (sleep, a, b, en, y, z, en_n);
  input sleep;
  input [3:0] a;
  input [1:0] b;
  input en;
  output [3:0] y;
  output [1:0] z;
  output en_n;
  assign y = a & {4{~
