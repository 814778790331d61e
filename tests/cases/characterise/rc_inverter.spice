* Test input: a stand-in dt_inv_1 with a known RC output, for the characteriser's tests
* An ideal inverting stage switches at half the supply; 1 Mohm and 10 fF set the output's time
* constant, 1 Gohm from A to VGND stands in for a DT input's body current, and 5 fF on A is
* the input's capacitance.
.subckt dt_inv_1 A Y VPWR VGND
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 - tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.01))
rout inner Y 1e6
cout Y VGND 10e-15
rbody A VGND 1e9
cin A VGND 5e-15
.ends dt_inv_1
