* Test input: a stand-in dt_inv_1 whose low output stands 9 times its input's drop below VPWR
* As rc_inverter_fanout8.spice, with a term that lifts the low output by 9 times the amount by which
* a high input above 95 % of the supply sits below VPWR. Driven by a stand-in of itself, a high
* input sits at 85 / 86 of the supply, so the low output stands about 10.3 % of the supply from VGND under one load and
* fails. An input tied to VPWR would leave it at VGND.
.subckt dt_inv_1 Y VGND A VPWR
bstage inner VGND V = V(VPWR,VGND) * 0.5 * (1 - tanh((V(A,VGND) - V(VPWR,VGND) / 2) / 0.01)) + 9 * max(V(VPWR,VGND) - V(A,VGND), 0) * 0.5 * (1 + tanh((V(A,VGND) - 0.95 * V(VPWR,VGND)) / 0.005))
rout inner Y 1e6
cout Y VGND 10e-15
rbody A VGND 85e6
cin A VGND 5e-15
.ends dt_inv_1
