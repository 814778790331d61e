* Test input: a stand-in dt_buf_1 with a known RC output, for the path bench's tests
* As the stand-in dt_inv_1, but the ideal stage does not invert.
.subckt dt_buf_1 A X VPWR VGND
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 + tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.002))
rout inner X 1e6
cout X VGND 10e-15
cin A VGND 5e-15
.ends dt_buf_1
