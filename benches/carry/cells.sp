* Carry bench schematic cells
* Source and drain reach 0.305 um past the gate, so each finger has AS = AD = 0.305 W and
* PS = PD = 2 (W + 0.305), as in benches/tg_sizing.sp. The corner header sets the supply. Every
* device here is one finger: a device of several fingers is written as fingers in parallel, because
* ngspice leaves m unapplied when it is given by a parameter of the enclosing subcircuit.
* The cells below the finger subcircuits carry the island model's loads (dtnet on each DT gate net,
* dtwire on each inverter stage), so a deck that uses them includes islands.sp, which
* scripts/benches/islands.tcl writes into its run folder.

.param length=0.17 reach=0.305

* DT inverter, each body on A
.subckt dtinv a y vpwr vgnd wn=0.64 wp=1.0
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt w={wn} l={length} as={wn*reach} ad={wn*reach}
+ ps={2*(wn+reach)} pd={2*(wn+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w={wp} l={length} as={wp*reach} ad={wp*reach}
+ ps={2*(wp+reach)} pd={2*(wp+reach)}
.ends

* One finger of a DT stage of several, whose source and drain columns reach s and d past the gate.
* An outer column (so or do = 1) has its far edge in its perimeter; a column shared with the next
* finger gives each finger half its width, as the drawn fingered stages do.
.subckt dtfinger a y vpwr vgnd wn=0.64 wp=1.0 s=0.305 d=0.305 so=1 do=1
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt w={wn} l={length} as={wn*s} ad={wn*d}
+ ps={2*s+(1+so)*wn} pd={2*d+(1+do)*wn}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w={wp} l={length} as={wp*s} ad={wp*d}
+ ps={2*s+(1+so)*wp} pd={2*d+(1+do)*wp}
.ends

* Pass nfet finger between x and y, gate g, body b
.subckt nfinger x y g b w=1.26
xn x g y b sky130_fd_pr__nfet_01v8_lvt w={w} l={length} as={w*reach} ad={w*reach}
+ ps={2*(w+reach)} pd={2*(w+reach)}
.ends

* Pass pfet finger between x and y, gate g, body b
.subckt pfinger x y g b w=0.84
xp x g y b sky130_fd_pr__pfet_01v8 w={w} l={length} as={w*reach} ad={w*reach}
+ ps={2*(w+reach)} pd={2*(w+reach)}
.ends

* Positive-edge master-slave flop, the planned dt_dff_1
* Two DT inverters make the local clocks. Each latch is an input pass gate onto its storage node, a
* DT inverter from that node, a second DT inverter back, and a keeper pass gate that closes the loop
* onto the storage node while the input gate is off. Q and QN have DT inverters of their own. The
* pass devices are DT, each body on its own gate, one local clock: plain ones of the same size leave
* the storage nodes more than 10 % of the supply from their rails at the hot skewed corners.
.subckt dff d clk q qn vpwr vgnd

* Local clocks
xclockb clk ckb vpwr vgnd dtinv wn=0.64 wp=1.0
xclock ckb ck vpwr vgnd dtinv wn=0.64 wp=1.0

* Master, open while CLK is low
xmgaten d ms ckb ckb nfinger w=0.84
xmgatep d ms ck ck pfinger w=0.84
xminv ms msb vpwr vgnd dtinv wn=0.84 wp=1.26
xmback msb msf vpwr vgnd dtinv wn=0.64 wp=1.0
xmkeepn msf ms ck ck nfinger w=0.84
xmkeepp msf ms ckb ckb pfinger w=0.84

* Slave, open while CLK is high
xsgaten msb ss ck ck nfinger w=0.84
xsgatep msb ss ckb ckb pfinger w=0.84
xsinv ss ssb vpwr vgnd dtinv wn=0.84 wp=1.26
xsback ssb ssf vpwr vgnd dtinv wn=0.64 wp=1.0
xskeepn ssf ss ckb ckb nfinger w=0.84
xskeepp ssf ss ck ck pfinger w=0.84

* Outputs
xq ss q vpwr vgnd dtinv wn=0.64 wp=1.0
xqn ssb qn vpwr vgnd dtinv wn=0.64 wp=1.0

* Island and wiring loads
xwclockb clk ckb vpwr vgnd dtwire
xwclock ckb ck vpwr vgnd dtwire
xwminv ms msb vpwr vgnd dtwire
xwmback msb msf vpwr vgnd dtwire
xwsinv ss ssb vpwr vgnd dtwire
xwsback ssb ssf vpwr vgnd dtwire
xwq ss q vpwr vgnd dtwire
xwqn ssb qn vpwr vgnd dtwire
xnclk clk vpwr vgnd dtnet n=1 p=1
xnckb ckb vpwr vgnd dtnet n=3 p=3
xnck ck vpwr vgnd dtnet n=2 p=2
xnms ms vpwr vgnd dtnet n=1 p=1
xnmsb msb vpwr vgnd dtnet n=1 p=1
xnss ss vpwr vgnd dtnet n=2 p=2
xnssb ssb vpwr vgnd dtnet n=2 p=2
.ends

* The same flop with plain pass devices, for comparison only
.subckt dff_plain d clk q qn vpwr vgnd

* Local clocks
xclockb clk ckb vpwr vgnd dtinv wn=0.64 wp=1.0
xclock ckb ck vpwr vgnd dtinv wn=0.64 wp=1.0

* Master, open while CLK is low
xmgaten d ms ckb vgnd nfinger w=0.84
xmgatep d ms ck vpwr pfinger w=0.84
xminv ms msb vpwr vgnd dtinv wn=0.84 wp=1.26
xmback msb msf vpwr vgnd dtinv wn=0.64 wp=1.0
xmkeepn msf ms ck vgnd nfinger w=0.84
xmkeepp msf ms ckb vpwr pfinger w=0.84

* Slave, open while CLK is high
xsgaten msb ss ck vgnd nfinger w=0.84
xsgatep msb ss ckb vpwr pfinger w=0.84
xsinv ss ssb vpwr vgnd dtinv wn=0.84 wp=1.26
xsback ssb ssf vpwr vgnd dtinv wn=0.64 wp=1.0
xskeepn ssf ss ckb vgnd nfinger w=0.84
xskeepp ssf ss ck vpwr pfinger w=0.84

* Outputs
xq ss q vpwr vgnd dtinv wn=0.64 wp=1.0
xqn ssb qn vpwr vgnd dtinv wn=0.64 wp=1.0

* Island and wiring loads: the local clocks drive plain pass devices, so only ckb is a DT gate net
xwclockb clk ckb vpwr vgnd dtwire
xwclock ckb ck vpwr vgnd dtwire
xwminv ms msb vpwr vgnd dtwire
xwmback msb msf vpwr vgnd dtwire
xwsinv ss ssb vpwr vgnd dtwire
xwsback ssb ssf vpwr vgnd dtwire
xwq ss q vpwr vgnd dtwire
xwqn ssb qn vpwr vgnd dtwire
xnclk clk vpwr vgnd dtnet n=1 p=1
xnckb ckb vpwr vgnd dtnet n=1 p=1
xnms ms vpwr vgnd dtnet n=1 p=1
xnmsb msb vpwr vgnd dtnet n=1 p=1
xnss ss vpwr vgnd dtnet n=2 p=2
xnssb ssb vpwr vgnd dtnet n=2 p=2
.ends

* tg_xor2_1 as its schematic: X = A ^ B
.subckt xor2 a b x vpwr vgnd
xainv a an vpwr vgnd dtinv wn=0.42 wp=0.64
xbinv b bn vpwr vgnd dtinv wn=0.42 wp=0.64
xan a m b vgnd nfinger w=1.26
xap1 a m bn vpwr pfinger w=0.84
xap2 a m bn vpwr pfinger w=0.84
xap3 a m bn vpwr pfinger w=0.84
xbn an m bn vgnd nfinger w=1.26
xbp1 an m b vpwr pfinger w=0.84
xbp2 an m b vpwr pfinger w=0.84
xbp3 an m b vpwr pfinger w=0.84
xout m x vpwr vgnd dtinv wn=0.64 wp=1.0
xwainv a an vpwr vgnd dtwire
xwbinv b bn vpwr vgnd dtwire
xwout m x vpwr vgnd dtwire
xna a vpwr vgnd dtnet n=1 p=1
xnb b vpwr vgnd dtnet n=1 p=1
xnm m vpwr vgnd dtnet n=1 p=1
.ends

* tg_mux2_1 as its schematic: X = S ? A1 : A0
.subckt mux2 a0 a1 s x vpwr vgnd
xsinv s sb vpwr vgnd dtinv wn=0.42 wp=0.64
xzn a0 m sb vgnd nfinger w=1.26
xzp1 a0 m s vpwr pfinger w=0.84
xzp2 a0 m s vpwr pfinger w=0.84
xzp3 a0 m s vpwr pfinger w=0.84
xon a1 m s vgnd nfinger w=1.26
xop1 a1 m sb vpwr pfinger w=0.84
xop2 a1 m sb vpwr pfinger w=0.84
xop3 a1 m sb vpwr pfinger w=0.84
xbuf m mb vpwr vgnd dtinv wn=0.42 wp=0.64
xout mb x vpwr vgnd dtinv wn=0.64 wp=1.0
xwsinv s sb vpwr vgnd dtwire
xwbuf m mb vpwr vgnd dtwire
xwout mb x vpwr vgnd dtwire
xns s vpwr vgnd dtnet n=1 p=1
xnm m vpwr vgnd dtnet n=1 p=1
xnmb mb vpwr vgnd dtnet n=1 p=1
.ends
