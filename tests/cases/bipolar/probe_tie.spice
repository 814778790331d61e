* probe_tie, a stand-in tie cell with one DT device of each type and one plain pfet
.subckt probe_tie HI LO VPWR VGND
X0 HI VGND VPWR VGND sky130_fd_pr__pfet_01v8 ad=0.305 pd=2.61 as=0.305 ps=2.61 w=1 l=0.17
X1 LO VPWR VGND VPWR sky130_fd_pr__nfet_01v8_lvt ad=0.1952 pd=1.89 as=0.1952 ps=1.89 w=0.64 l=0.17
X2 HI VGND VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.305 pd=2.61 as=0.305 ps=2.61 w=1 l=0.17
Cw0 HI VGND 1.2621e-16
.ends probe_tie
