* Test input: a stand-in dt_inv_1 whose output never settles within the characteriser's windows
* Its time constant is 1e8 ohm times 2 pF, 200 us, so its output moves but is still far from its
* rail at the end of the longest window.
.subckt dt_inv_1 A Y VPWR VGND
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 - tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.002))
rout inner Y 1e8
cout Y VGND 2e-12
rbody A VGND 1e9
.ends dt_inv_1
