// CML buffer at x1 drive, differential: Y = A
module cml_buf_1 (A, A_N, Y, Y_N, VB, VCC, VEE);
  input A, A_N;
  output Y, Y_N;
  input VB;
  inout VCC, VEE;

  assign Y = A;
  assign Y_N = ~A;
endmodule
