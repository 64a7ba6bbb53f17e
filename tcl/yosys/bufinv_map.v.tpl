// Techmap of Yosys's internal inverter and buffer onto the Liberty's cells. Filled by wulk.
module \$_NOT_ (A, Y);
  input A;
  output Y;
  {{INV_CELL}} _TECHMAP_REPLACE_ (.{{INV_IN}}(A), .{{INV_OUT}}(Y));
endmodule

module \$_BUF_ (A, Y);
  input A;
  output Y;
  {{BUF_CELL}} _TECHMAP_REPLACE_ (.{{BUF_IN}}(A), .{{BUF_OUT}}(Y));
endmodule
