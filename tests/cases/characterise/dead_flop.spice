* Test case: a flop whose Q never follows D, because Q hangs on an inverter of VPWR; the sequential
* characteriser must fail on it rather than give a clock-to-Q
.subckt dt_dff_1 CLK D Q VPWR VGND
X0 ckb CLK VGND CLK sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as=0.1952 ad=0.1952 ps=1.89 pd=1.89
X1 ckb CLK VPWR CLK sky130_fd_pr__pfet_01v8 w=1 l=0.17 as=0.305 ad=0.305 ps=2.61 pd=2.61
X2 Q VPWR VGND VPWR sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as=0.1952 ad=0.1952 ps=1.89 pd=1.89
X3 Q VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.17 as=0.305 ad=0.305 ps=2.61 pd=2.61
Cw0 D VGND 1e-15
.ends dt_dff_1
