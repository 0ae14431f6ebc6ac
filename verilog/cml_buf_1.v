// cml_buf_1: written by python -m edrix.verilog from lib/edrix_cml_tt.lib, delays at a
// 8 ps input transition and 7.83 fF (one A input) per output
`timescale 1ps/1fs
module cml_buf_1 (A, A_N, Y, Y_N, VB, VCC, VEE);
  input A, A_N;
  output Y, Y_N;
  input VB;
  inout VCC, VEE;

  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (4.75, 5.06);
    (A => Y_N) = (4.71, 5.04);
  endspecify
endmodule
