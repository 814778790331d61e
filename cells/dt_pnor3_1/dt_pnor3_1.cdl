* dt_pnor3_1: DT pseudo-NMOS NOR, each pull-down's body tied to its own gate, and a DT pfet load with gate and body on VGND
.SUBCKT dt_pnor3_1 A B C Y VPWR VGND
MNA Y A VGND A sky130_fd_pr__nfet_01v8_lvt m=14 w=0.84 l=0.17
MNB Y B VGND B sky130_fd_pr__nfet_01v8_lvt m=14 w=0.84 l=0.17
MNC Y C VGND C sky130_fd_pr__nfet_01v8_lvt m=14 w=0.84 l=0.17
MP0 Y VGND VPWR VGND sky130_fd_pr__pfet_01v8 m=2 w=0.6 l=0.23
.ENDS
