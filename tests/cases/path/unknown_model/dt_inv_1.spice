* Test input: a stand-in dt_inv_1 whose device model no library holds, so ngspice fails
.subckt dt_inv_1 A Y VPWR VGND
X0 Y A VPWR A nokit_pfet w=1 l=0.17
X1 Y A VGND A nokit_nfet w=0.64 l=0.17
.ends dt_inv_1
