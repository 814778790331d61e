* dt_buf_1: two DTMOS inverters in series, each body tied to its own gate
.SUBCKT dt_buf_1 A X VPWR VGND
MN0 inner A VGND A sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MP0 inner A VPWR A sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
MN1 X inner VGND inner sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MP1 X inner VPWR inner sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
.ENDS
