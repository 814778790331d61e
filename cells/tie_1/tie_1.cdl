* tie_1: constant outputs; the DT nfet's gate and body are on VPWR and the DT pfet's on VGND
.SUBCKT tie_1 HI LO VPWR VGND
MN0 LO VPWR VGND VPWR sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MP0 HI VGND VPWR VGND sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
.ENDS
