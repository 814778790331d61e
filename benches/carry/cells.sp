* Carry bench schematic cells
* Source and drain reach 0.305 um past the gate, so each finger has AS = AD = 0.305 W and
* PS = PD = 2 (W + 0.305), as in benches/tg_sizing.sp. The corner header sets the supply.

.param length=0.17 reach=0.305

* DT inverter of nf fingers, each body on A
.subckt dtinv a y vpwr vgnd wn=0.64 wp=1.0 nf=1
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt m={nf} w={wn} l={length} as={wn*reach} ad={wn*reach}
+ ps={2*(wn+reach)} pd={2*(wn+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 m={nf} w={wp} l={length} as={wp*reach} ad={wp*reach}
+ ps={2*(wp+reach)} pd={2*(wp+reach)}
.ends

* Plain transmission gate, on when n is high and p low: nfet body on VGND, pfet body on VPWR
.subckt tgate x y n p vpwr vgnd nw=1.26 nf=1 pw=0.84 pf=3
xn x n y vgnd sky130_fd_pr__nfet_01v8_lvt m={nf} w={nw} l={length} as={nw*reach} ad={nw*reach}
+ ps={2*(nw+reach)} pd={2*(nw+reach)}
xp x p y vpwr sky130_fd_pr__pfet_01v8 m={pf} w={pw} l={length} as={pw*reach} ad={pw*reach}
+ ps={2*(pw+reach)} pd={2*(pw+reach)}
.ends

* DT transmission gate: each device's body on its own gate, in an island of its own
.subckt dtgate x y n p vpwr vgnd nw=1.26 nf=1 pw=0.84 pf=3
xn x n y n sky130_fd_pr__nfet_01v8_lvt m={nf} w={nw} l={length} as={nw*reach} ad={nw*reach}
+ ps={2*(nw+reach)} pd={2*(nw+reach)}
xp x p y p sky130_fd_pr__pfet_01v8 m={pf} w={pw} l={length} as={pw*reach} ad={pw*reach}
+ ps={2*(pw+reach)} pd={2*(pw+reach)}
.ends

* Positive-edge master-slave flop, the planned dt_dff_1
* Two DT inverters make the local clocks. Each latch is an input pass gate onto its storage node, a
* DT inverter from that node, a second DT inverter back, and a keeper pass gate that closes the loop
* onto the storage node while the input gate is off. Q and QN have DT inverters of their own. The
* pass devices are DT, with their bodies on the local clocks, because plain ones of like size leave
* the storage nodes beyond 10 % of the supply at sf_070C_0v45 and fs_070C_0v45 (dff_nodes.sp).
.subckt dff d clk q qn vpwr vgnd cw=0.64 cp=1.0 iw=0.84 ip=1.26 bw=0.64 bp=1.0 ow=0.64 op=1.0
+ gnw=0.84 gnf=1 gpw=0.84 gpf=2 knw=0.84 knf=1 kpw=0.84 kpf=2

* Local clocks
xclockb clk ckb vpwr vgnd dtinv wn={cw} wp={cp}
xclock ckb ck vpwr vgnd dtinv wn={cw} wp={cp}

* Master, open while CLK is low
xmgate d ms ckb ck vpwr vgnd dtgate nw={gnw} nf={gnf} pw={gpw} pf={gpf}
xminv ms msb vpwr vgnd dtinv wn={iw} wp={ip}
xmback msb msf vpwr vgnd dtinv wn={bw} wp={bp}
xmkeep msf ms ck ckb vpwr vgnd dtgate nw={knw} nf={knf} pw={kpw} pf={kpf}

* Slave, open while CLK is high
xsgate msb ss ck ckb vpwr vgnd dtgate nw={gnw} nf={gnf} pw={gpw} pf={gpf}
xsinv ss ssb vpwr vgnd dtinv wn={iw} wp={ip}
xsback ssb ssf vpwr vgnd dtinv wn={bw} wp={bp}
xskeep ssf ss ckb ck vpwr vgnd dtgate nw={knw} nf={knf} pw={kpw} pf={kpf}

* Outputs
xq ss q vpwr vgnd dtinv wn={ow} wp={op}
xqn ssb qn vpwr vgnd dtinv wn={ow} wp={op}
.ends

* The same flop with plain pass devices, for comparison only
.subckt dff_plain d clk q qn vpwr vgnd cw=0.64 cp=1.0 iw=0.84 ip=1.26 bw=0.64 bp=1.0 ow=0.64 op=1.0
+ gnw=0.84 gnf=1 gpw=0.84 gpf=2 knw=0.84 knf=1 kpw=0.84 kpf=2

* Local clocks
xclockb clk ckb vpwr vgnd dtinv wn={cw} wp={cp}
xclock ckb ck vpwr vgnd dtinv wn={cw} wp={cp}

* Master, open while CLK is low
xmgate d ms ckb ck vpwr vgnd tgate nw={gnw} nf={gnf} pw={gpw} pf={gpf}
xminv ms msb vpwr vgnd dtinv wn={iw} wp={ip}
xmback msb msf vpwr vgnd dtinv wn={bw} wp={bp}
xmkeep msf ms ck ckb vpwr vgnd tgate nw={knw} nf={knf} pw={kpw} pf={kpf}

* Slave, open while CLK is high
xsgate msb ss ck ckb vpwr vgnd tgate nw={gnw} nf={gnf} pw={gpw} pf={gpf}
xsinv ss ssb vpwr vgnd dtinv wn={iw} wp={ip}
xsback ssb ssf vpwr vgnd dtinv wn={bw} wp={bp}
xskeep ssf ss ckb ck vpwr vgnd tgate nw={knw} nf={knf} pw={kpw} pf={kpf}

* Outputs
xq ss q vpwr vgnd dtinv wn={ow} wp={op}
xqn ssb qn vpwr vgnd dtinv wn={ow} wp={op}
.ends
