* probe_tie with a DT nfet whose source junction is not given
.subckt probe_tie HI LO VPWR VGND
X1 LO VPWR VGND VPWR sky130_fd_pr__nfet_01v8_lvt ad=0.1952 pd=1.89 w=0.64 l=0.17
.ends probe_tie
