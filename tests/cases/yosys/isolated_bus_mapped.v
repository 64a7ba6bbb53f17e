// Gate b: isolated_bus.v as Yosys 0.69 (synth, abc -liberty, write_verilog -noattr) mapped it onto
// wulk_yosys_test.lib; its first line (Yosys's banner) gives way to this comment, the rest is as
// written. Judged with --mapped it passes gate b.

module isolated_bus(sleep, a, b, en, y, z, en_n);
  input sleep;
  wire sleep;
  input [3:0] a;
  wire [3:0] a;
  input [1:0] b;
  wire [1:0] b;
  input en;
  wire en;
  output [3:0] y;
  wire [3:0] y;
  output [1:0] z;
  wire [1:0] z;
  output en_n;
  wire en_n;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _0_ (
    .A(en),
    .Y(en_n)
  );
  sky130_fd_sc_hd__lpflow_inputiso1p_1 _1_ (
    .A(b[0]),
    .SLEEP(sleep),
    .X(z[0])
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _2_ (
    .A(a[2]),
    .SLEEP(sleep),
    .X(y[2])
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _3_ (
    .A(a[1]),
    .SLEEP(sleep),
    .X(y[1])
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _4_ (
    .A(a[0]),
    .SLEEP(sleep),
    .X(y[0])
  );
  sky130_fd_sc_hd__lpflow_inputiso1p_1 _5_ (
    .A(sleep),
    .SLEEP(b[1]),
    .X(z[1])
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _6_ (
    .A(a[3]),
    .SLEEP(sleep),
    .X(y[3])
  );
endmodule
