* Test input: a stand-in dt_inv_1 whose output high leaves 10 % of the supply between 8 and 10 loads
* As rc_inverter_fanout10.spice with 85 Mohm of body path, so N loads leave the high output
* N / (N + 85) of the supply from VPWR: 8.6 % at 8 loads and 10.5 % at 10, so max_fanout is 8.
* Its ports are listed in another order, so that the loads must be wired by name.
.subckt dt_inv_1 Y VGND A VPWR
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 - tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.01))
rout inner Y 1e6
cout Y VGND 10e-15
rbody A VGND 85e6
cin A VGND 5e-15
.ends dt_inv_1
