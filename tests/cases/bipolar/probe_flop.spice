* probe_flop, a stand-in transmission-gate flop of DT devices, master transparent while CLK is low
.subckt probe_flop CLK D Q VPWR VGND
X0 ckb CLK VGND CLK sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as=0.1952 ad=0.1952 ps=1.89 pd=1.89
X1 ckb CLK VPWR CLK sky130_fd_pr__pfet_01v8 w=1 l=0.17 as=0.305 ad=0.305 ps=2.61 pd=2.61
X2 ck ckb VGND ckb sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as=0.1952 ad=0.1952 ps=1.89 pd=1.89
X3 ck ckb VPWR ckb sky130_fd_pr__pfet_01v8 w=1 l=0.17 as=0.305 ad=0.305 ps=2.61 pd=2.61
X4 D ckb ms ckb sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X5 D ck ms ck sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X6 msb ms VGND ms sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X7 msb ms VPWR ms sky130_fd_pr__pfet_01v8 w=1.26 l=0.17 as=0.3843 ad=0.3843 ps=3.13 pd=3.13
X8 msf msb VGND msb sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as=0.1952 ad=0.1952 ps=1.89 pd=1.89
X9 msf msb VPWR msb sky130_fd_pr__pfet_01v8 w=1 l=0.17 as=0.305 ad=0.305 ps=2.61 pd=2.61
X10 msf ck ms ck sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X11 msf ckb ms ckb sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X12 msb ck ss ck sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X13 msb ckb ss ckb sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X14 ssb ss VGND ss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X15 ssb ss VPWR ss sky130_fd_pr__pfet_01v8 w=1.26 l=0.17 as=0.3843 ad=0.3843 ps=3.13 pd=3.13
X16 ssf ssb VGND ssb sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as=0.1952 ad=0.1952 ps=1.89 pd=1.89
X17 ssf ssb VPWR ssb sky130_fd_pr__pfet_01v8 w=1 l=0.17 as=0.305 ad=0.305 ps=2.61 pd=2.61
X18 ssf ckb ss ckb sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X19 ssf ck ss ck sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 as=0.2562 ad=0.2562 ps=2.29 pd=2.29
X20 Q ss VGND ss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as=0.1952 ad=0.1952 ps=1.89 pd=1.89
X21 Q ss VPWR ss sky130_fd_pr__pfet_01v8 w=1 l=0.17 as=0.305 ad=0.305 ps=2.61 pd=2.61
Cw0 ms VGND 1.5e-15
Cw1 ss VGND 2.5e-15
.ends probe_flop
