* dt_inv_4: DTMOS inverter of four fingers, each body tied to the gate A
.SUBCKT dt_inv_4 A Y VPWR VGND
MN0 Y A VGND A sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MN1 Y A VGND A sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MN2 Y A VGND A sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MN3 Y A VGND A sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MP0 Y A VPWR A sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
MP1 Y A VPWR A sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
MP2 Y A VPWR A sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
MP3 Y A VPWR A sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
.ENDS
