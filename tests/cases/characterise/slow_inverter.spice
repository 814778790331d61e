* Test input: a stand-in dt_inv_1 whose output never settles within the characteriser's windows
* Its time constant is 1e12 ohm times 1 nF, 1000 s.
.subckt dt_inv_1 A Y VPWR VGND
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 - tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.002))
rout inner Y 1e12
cout Y VGND 1e-9
rbody A VGND 1e9
.ends dt_inv_1
