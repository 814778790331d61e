* cmos_inv_1: body-tied inverter, the nfet's body on VGND and the pfet's on VPWR
.SUBCKT cmos_inv_1 A Y VPWR VGND
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt m=1 w=1.89 l=0.17
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 m=6 w=1.0 l=0.17
.ENDS
