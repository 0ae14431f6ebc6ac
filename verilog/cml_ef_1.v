// cml_ef_1: written by python -m edrix.verilog from lib/edrix_cml_tt.lib, delays at a
// 8 ps input transition and 7.00 fF (one clock pair) per output
`timescale 1ps/1fs
module cml_ef_1 (A, A_N, Y, Y_N, VB, VCC, VEE);
  input A, A_N;
  output Y, Y_N;
  input VB;
  inout VCC, VEE;

  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (0.90, 1.15);
    (A => Y_N) = (0.89, 1.14);
  endspecify
endmodule
