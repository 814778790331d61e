* Test input: a stand-in dt_inv_1 whose output high leaves 10 % of the supply between 10 and 12 loads
* An ideal inverting stage drives the output through 1 Mohm, and each input draws its body current
* through 99 Mohm to VGND, so N loads leave the high output N / (N + 99) of the supply from VPWR:
* 9.2 % at 10 loads and 10.8 % at 12, so max_fanout is 10.
.subckt dt_inv_1 A Y VPWR VGND
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 - tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.01))
rout inner Y 1e6
cout Y VGND 10e-15
rbody A VGND 99e6
cin A VGND 5e-15
.ends dt_inv_1
