* tg_mux2_1: transmission-gate multiplexer onto m, a DT select inverter and a two-stage DT output buffer
* The pass devices are plain: each nfet's body is on VGND and each pfet's on VPWR.
.SUBCKT tg_mux2_1 A0 A1 S X VPWR VGND
MNS sb S VGND S sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPS sb S VPWR S sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MN0 A0 sb m VGND sky130_fd_pr__nfet_01v8_lvt m=1 w=1.26 l=0.17
MP0 A0 S m VPWR sky130_fd_pr__pfet_01v8 m=3 w=0.84 l=0.17
MN1 A1 S m VGND sky130_fd_pr__nfet_01v8_lvt m=1 w=1.26 l=0.17
MP1 A1 sb m VPWR sky130_fd_pr__pfet_01v8 m=3 w=0.84 l=0.17
MNB mb m VGND m sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.17
MPB mb m VPWR m sky130_fd_pr__pfet_01v8 m=1 w=0.64 l=0.17
MNX X mb VGND mb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPX X mb VPWR mb sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
.ENDS
