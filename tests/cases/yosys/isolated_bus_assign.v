// Must fail gate b: isolated_bus_mapped.v with the inverter of en_n replaced by an assign
// statement, a wire that goes through no library cell. Every other instance is as Yosys wrote it.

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
  assign en_n = ~en;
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
