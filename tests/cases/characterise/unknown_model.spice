* Test input: a stand-in dt_inv_1 that names a device model the kit does not have
.subckt dt_inv_1 A Y VPWR VGND
x0 Y A VGND VGND nokit_nfet w=1 l=0.15
.ends dt_inv_1
