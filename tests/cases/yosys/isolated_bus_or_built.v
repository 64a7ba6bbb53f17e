// Must fail gate b's cell-class check: isolated_bus_mapped.v with each OR-type cell (outputs z[0],
// z[1]) replaced by an equivalent of inverters and A&!SLEEP cells, z = !(!b & !sleep). The netlist
// is equivalent to the design, but the class whose function is z's instantiates no cell. On
// wulk_yosys_test_no_or.lib, which has no OR-type cell, the same netlist passes.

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
  wire nb0, nb1, nz0, nz1;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _0_ (
    .A(en),
    .Y(en_n)
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _b0_ (
    .A(b[0]),
    .Y(nb0)
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _n0_ (
    .A(nb0),
    .SLEEP(sleep),
    .X(nz0)
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _z0_ (
    .A(nz0),
    .Y(z[0])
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
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _b1_ (
    .A(b[1]),
    .Y(nb1)
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _n1_ (
    .A(nb1),
    .SLEEP(sleep),
    .X(nz1)
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 _z1_ (
    .A(nz1),
    .Y(z[1])
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _6_ (
    .A(a[3]),
    .SLEEP(sleep),
    .X(y[3])
  );
endmodule
