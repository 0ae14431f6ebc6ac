// cml_dff_1: written by python -m edrix.verilog from lib/edrix_cml_tt.lib, delays at a
// 8 ps input transition and 17.76 fF (one D input) per output
// setup, hold and pulse widths at the middle transition of data and clock
`timescale 1ps/1fs
module cml_dff_1 (D, D_N, CK, CK_N, Q, Q_N, VB, VCC, VEE);
  input CK, CK_N, D, D_N;
  output Q, Q_N;
  input VB;
  inout VCC, VEE;

  reg stored;

  always @(posedge CK) stored <= D;
  assign Q = stored;
  assign Q_N = ~stored;

  specify
    (posedge CK => (Q +: D)) = (18.09, 19.59);
    (posedge CK => (Q_N -: D)) = (18.31, 19.61);
    $setuphold(posedge CK, posedge D, 17.81, -3.75);
    $setuphold(posedge CK, negedge D, 17.34, -3.75);
    $width(posedge CK, 16.25);
    $width(negedge CK, 17.71);
  endspecify
endmodule
