* fa_1: full adder of DTMOS pass gates and inverters, SUM = A ^ B ^ CIN and COUT the majority, each body tied to its own gate
.SUBCKT fa_1 A B CIN COUT SUM VPWR VGND
* complements of the inputs
MNA an A VGND A sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPA an A VPWR A sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MNB bn B VGND B sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPB bn B VPWR B sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MNC cn CIN VGND CIN sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPC cn CIN VPWR CIN sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
* first XOR: m1 = B ? A : an, and p its inverse
MNX0 A B m1 B sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPX0 A bn m1 bn sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
MNX1 an bn m1 bn sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPX1 an B m1 B sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
MNP p m1 VGND m1 sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPP p m1 VPWR m1 sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
* select complement pb of p
MNPB pb p VGND p sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPPB pb p VPWR p sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
* carry multiplexer: m2 = p ? CIN : A
MNM0 CIN p m2 p sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPM0 CIN pb m2 pb sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
MNM1 A pb m2 pb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPM1 A p m2 p sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
* carry buffer
MNK0 c1 m2 VGND m2 sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPK0 c1 m2 VPWR m2 sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MNK1 COUT c1 VGND c1 sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPK1 COUT c1 VPWR c1 sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
* sum XOR: m3 = p ? CIN : cn, and SUM its inverse
MNS0 CIN p m3 p sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPS0 CIN pb m3 pb sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
MNS1 cn pb m3 pb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPS1 cn p m3 p sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
MNS SUM m3 VGND m3 sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPS SUM m3 VPWR m3 sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
.ENDS
