* Test input: a stand-in dt_inv_1 whose output never leaves VGND, so no crossing can be measured
.subckt dt_inv_1 A Y VPWR VGND
rout Y VGND 1e6
cout Y VGND 10e-15
cin A VGND 5e-15
.ends dt_inv_1
