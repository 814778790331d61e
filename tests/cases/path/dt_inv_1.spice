* Test input: a stand-in dt_inv_1 with a known RC output, for the path bench's tests
* An ideal inverting stage switches at half the supply. 1 Mohm and 10 fF set the output's time
* constant, and 5 fF on A is the input capacitance that the stand-in Liberty gives.
.subckt dt_inv_1 A Y VPWR VGND
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 - tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.002))
rout inner Y 1e6
cout Y VGND 10e-15
cin A VGND 5e-15
.ends dt_inv_1
