* tie_1: constant outputs, HI from a pfet on VPWR and LO from an nfet on VGND
.SUBCKT tie_1 HI LO VPWR VGND
MP0 HI VGND VPWR VPWR sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MN0 LO VPWR VGND VGND sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
.ENDS
