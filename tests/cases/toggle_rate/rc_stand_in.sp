* stand-in for the buffer chain: 1 kohm and 10 fF on each side, a 10 ps low-pass
r_out in out 1k
c_out out 0 10f
r_out_n in_n out_n 1k
c_out_n out_n 0 10f
