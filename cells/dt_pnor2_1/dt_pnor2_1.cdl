* dt_pnor2_1: DT pseudo-NMOS NOR, each pull-down's body tied to its own gate, and a plain pfet load with its gate on VGND
.SUBCKT dt_pnor2_1 A B Y VPWR VGND
MNA Y A VGND A sky130_fd_pr__nfet_01v8_lvt m=15 w=0.84 l=0.17
MNB Y B VGND B sky130_fd_pr__nfet_01v8_lvt m=15 w=0.84 l=0.17
MP0 Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8 m=14 w=0.64 l=0.2
.ENDS
