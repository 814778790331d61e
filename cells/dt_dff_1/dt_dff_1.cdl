* dt_dff_1: positive-edge master-slave DTMOS flip-flop, each body tied to its own gate
.SUBCKT dt_dff_1 CLK D Q VPWR VGND
* local clocks
MNC0 ckb CLK VGND CLK sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPC0 ckb CLK VPWR CLK sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
MNC1 ck ckb VGND ckb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPC1 ck ckb VPWR ckb sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
* master, open while CLK is low
MNMP D ckb ms ckb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.84 l=0.17
MPMP D ck ms ck sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
MNMF msb ms VGND ms sky130_fd_pr__nfet_01v8_lvt m=1 w=0.84 l=0.17
MPMF msb ms VPWR ms sky130_fd_pr__pfet_01v8 m=1 w=1.26 l=0.17
MNMB msf msb VGND msb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPMB msf msb VPWR msb sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
MNMK msf ck ms ck sky130_fd_pr__nfet_01v8_lvt m=1 w=0.84 l=0.17
MPMK msf ckb ms ckb sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
* slave, open while CLK is high
MNSP msb ck ss ck sky130_fd_pr__nfet_01v8_lvt m=1 w=0.84 l=0.17
MPSP msb ckb ss ckb sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
MNSF ssb ss VGND ss sky130_fd_pr__nfet_01v8_lvt m=1 w=0.84 l=0.17
MPSF ssb ss VPWR ss sky130_fd_pr__pfet_01v8 m=1 w=1.26 l=0.17
MNSB ssf ssb VGND ssb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPSB ssf ssb VPWR ssb sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
MNSK ssf ckb ss ckb sky130_fd_pr__nfet_01v8_lvt m=1 w=0.84 l=0.17
MPSK ssf ck ss ck sky130_fd_pr__pfet_01v8 m=1 w=0.84 l=0.17
* output
MNQ Q ss VGND ss sky130_fd_pr__nfet_01v8_lvt m=1 w=0.64 l=0.17
MPQ Q ss VPWR ss sky130_fd_pr__pfet_01v8 m=1 w=1.0 l=0.17
.ENDS
