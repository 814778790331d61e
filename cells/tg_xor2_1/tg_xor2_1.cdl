* tg_xor2_1: transmission-gate XNOR onto m (B ? A : !A), DT inverters on both inputs and a DT output inverter
* The pass devices are plain: each nfet's body is on VGND and each pfet's on VPWR.
.SUBCKT tg_xor2_1 A B X VPWR VGND
MNA an A VGND A sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPA an A VPWR A sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MNB bn B VGND B sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPB bn B VPWR B sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MN0 A B m VGND sky130_fd_pr__nfet_01v8_lvt m=1 w=1.26 l=0.17
MP0 A bn m VPWR sky130_fd_pr__pfet_01v8 m=3 w=0.84 l=0.17
MN1 an bn m VGND sky130_fd_pr__nfet_01v8_lvt m=1 w=1.26 l=0.17
MP1 an B m VPWR sky130_fd_pr__pfet_01v8 m=3 w=0.84 l=0.17
MNX X m VGND m sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPX X m VPWR m sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
.ENDS
