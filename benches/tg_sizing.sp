* tg_xor2_1 and tg_mux2_1 sizing: node levels and delays on the schematic
* corner.sp, written by make sizing-tg into the run folder, loads the kit's combined models at one
* corner and sets .temp and the supply. Source and drain reach 0.305 um past the gate, so
* AS = AD = 0.305 W and PS = PD = 2 (W + 0.305) for each device. Every input pin is driven by a
* dt_inv_1 and every output drives four dt_inv_1 inputs. The pass devices are plain: the nfet's
* body is on VGND (the substrate) and the pfet's on VPWR (the ring nwell). islands.sp, written by
* scripts/benches/islands.tcl beside corner.sp, gives each DT stage its islands and wiring.

.include corner.sp
.include islands.sp
.param length=0.17 reach=0.305
.param pass_nf=1 pass_nw=0.84 pass_pf=2 pass_pw=0.84 first_n=0.64 first_p=1.0
.param select_n=0.42 select_p=0.64 out_n=0.64 out_p=1.0

* dt_inv_1
.subckt unit_inv a y vpwr vgnd
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt w=0.64 l={length} as={0.64*reach} ad={0.64*reach}
+ ps={2*(0.64+reach)} pd={2*(0.64+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w=1.0 l={length} as={1.0*reach} ad={1.0*reach}
+ ps={2*(1.0+reach)} pd={2*(1.0+reach)}
xnet a vpwr vgnd dtnet n=1 p=1
xwire a y vpwr vgnd dtwire
.ends

* DT inverter of given widths
.subckt sized_inv a y vpwr vgnd wn=0.64 wp=1.0
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt w={wn} l={length} as={wn*reach} ad={wn*reach}
+ ps={2*(wn+reach)} pd={2*(wn+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w={wp} l={length} as={wp*reach} ad={wp*reach}
+ ps={2*(wp+reach)} pd={2*(wp+reach)}
xnet a vpwr vgnd dtnet n=1 p=1
xwire a y vpwr vgnd dtwire
.ends

* Transmission gate between x and y, on when n is high and p is low, each device of like fingers
.subckt pass x y n p vpwr vgnd
xn x n y vgnd sky130_fd_pr__nfet_01v8_lvt m={pass_nf} w={pass_nw} l={length} as={pass_nw*reach}
+ ad={pass_nw*reach} ps={2*(pass_nw+reach)} pd={2*(pass_nw+reach)}
xp x p y vpwr sky130_fd_pr__pfet_01v8 m={pass_pf} w={pass_pw} l={length} as={pass_pw*reach}
+ ad={pass_pw*reach} ps={2*(pass_pw+reach)} pd={2*(pass_pw+reach)}
.ends

* X = S ? A1 : A0: select inverter, two pass gates onto m, and a two-stage buffer
.subckt mux a0 a1 s x vpwr vgnd
xsel s sb vpwr vgnd sized_inv wn={select_n} wp={select_p}
xpass0 a0 m sb s vpwr vgnd pass
xpass1 a1 m s sb vpwr vgnd pass
xbuf m mb vpwr vgnd sized_inv wn={first_n} wp={first_p}
xout mb x vpwr vgnd sized_inv wn={out_n} wp={out_p}
.ends

* X = A ^ B: inverters on both inputs, m = B ? A : !A (XNOR), and an output inverter, the first
* stage on m as in the multiplexer
.subckt xor a b x vpwr vgnd
xinva a an vpwr vgnd sized_inv wn={select_n} wp={select_p}
xinvb b bn vpwr vgnd sized_inv wn={select_n} wp={select_p}
xpassa a m b bn vpwr vgnd pass
xpassb an m bn b vpwr vgnd pass
xout m x vpwr vgnd sized_inv wn={first_n} wp={first_p}
.ends

vsupply vpwr 0 {supply}

* Level instances, one for each input vector, each input driven by a dt_inv_1 from the opposite rail
xm0d0 vpwr m0a0 vpwr 0 unit_inv
xm0d1 vpwr m0a1 vpwr 0 unit_inv
xm0ds vpwr m0s vpwr 0 unit_inv
xm0 m0a0 m0a1 m0s m0x vpwr 0 mux
xm1d0 0 m1a0 vpwr 0 unit_inv
xm1d1 vpwr m1a1 vpwr 0 unit_inv
xm1ds vpwr m1s vpwr 0 unit_inv
xm1 m1a0 m1a1 m1s m1x vpwr 0 mux
xm2d0 vpwr m2a0 vpwr 0 unit_inv
xm2d1 0 m2a1 vpwr 0 unit_inv
xm2ds vpwr m2s vpwr 0 unit_inv
xm2 m2a0 m2a1 m2s m2x vpwr 0 mux
xm3d0 0 m3a0 vpwr 0 unit_inv
xm3d1 0 m3a1 vpwr 0 unit_inv
xm3ds vpwr m3s vpwr 0 unit_inv
xm3 m3a0 m3a1 m3s m3x vpwr 0 mux
xm4d0 vpwr m4a0 vpwr 0 unit_inv
xm4d1 vpwr m4a1 vpwr 0 unit_inv
xm4ds 0 m4s vpwr 0 unit_inv
xm4 m4a0 m4a1 m4s m4x vpwr 0 mux
xm5d0 0 m5a0 vpwr 0 unit_inv
xm5d1 vpwr m5a1 vpwr 0 unit_inv
xm5ds 0 m5s vpwr 0 unit_inv
xm5 m5a0 m5a1 m5s m5x vpwr 0 mux
xm6d0 vpwr m6a0 vpwr 0 unit_inv
xm6d1 0 m6a1 vpwr 0 unit_inv
xm6ds 0 m6s vpwr 0 unit_inv
xm6 m6a0 m6a1 m6s m6x vpwr 0 mux
xm7d0 0 m7a0 vpwr 0 unit_inv
xm7d1 0 m7a1 vpwr 0 unit_inv
xm7ds 0 m7s vpwr 0 unit_inv
xm7 m7a0 m7a1 m7s m7x vpwr 0 mux
xx0da vpwr x0a vpwr 0 unit_inv
xx0db vpwr x0b vpwr 0 unit_inv
xx0 x0a x0b x0x vpwr 0 xor
xx1da 0 x1a vpwr 0 unit_inv
xx1db vpwr x1b vpwr 0 unit_inv
xx1 x1a x1b x1x vpwr 0 xor
xx2da vpwr x2a vpwr 0 unit_inv
xx2db 0 x2b vpwr 0 unit_inv
xx2 x2a x2b x2x vpwr 0 xor
xx3da 0 x3a vpwr 0 unit_inv
xx3db 0 x3b vpwr 0 unit_inv
xx3 x3a x3b x3x vpwr 0 xor
.subckt four y vpwr vgnd
xl1 y l1 vpwr vgnd unit_inv
xl2 y l2 vpwr vgnd unit_inv
xl3 y l3 vpwr vgnd unit_inv
xl4 y l4 vpwr vgnd unit_inv
.ends
xm0l m0x vpwr 0 four
xm1l m1x vpwr 0 four
xm2l m2x vpwr 0 four
xm3l m3x vpwr 0 four
xm4l m4x vpwr 0 four
xm5l m5x vpwr 0 four
xm6l m6x vpwr 0 four
xm7l m7x vpwr 0 four
xx0l x0x vpwr 0 four
xx1l x1x vpwr 0 four
xx2l x2x vpwr 0 four
xx3l x3x vpwr 0 four

* Delay instances: a dt_inv_1 drives the moving input from a pulse, the other inputs sit at a rail
vpulse pulse 0 pulse(0 {supply} 1u 100n 100n 40u 80u)
xdm0 pulse dm0a0 vpwr 0 unit_inv
xdm0c vpwr dm0s vpwr 0 unit_inv
xdm0 dm0a0 vpwr dm0s dm0x vpwr 0 mux
xdm0l dm0x vpwr 0 four
xdm1 pulse dm1s vpwr 0 unit_inv
xdm1c 0 dm1a0 vpwr 0 unit_inv
xdm1 dm1a0 0 dm1s dm1x vpwr 0 mux
xdm1l dm1x vpwr 0 four
xdx0 pulse dx0a vpwr 0 unit_inv
xdx0 dx0a 0 dx0x vpwr 0 xor
xdx0l dx0x vpwr 0 four
xdx1 pulse dx1b vpwr 0 unit_inv
xdx1c 0 dx1a vpwr 0 unit_inv
xdx1 dx1a dx1b dx1x vpwr 0 xor
xdx1l dx1x vpwr 0 four

* Sweep the pass gates, the input or select inverters and the output stage, one line for each size.
* Levels are the greatest share of the supply by which a node stands from its expected rail over
* every vector: m is the pass-gate node, x the output. Delays are from the driven pin to X, the
* greater of rise and fall, for A0 (S=0, A1=1), S (A0=1, A1=0), A (B=0) and B (A=1).
.control
compose nfs values 1 1 2 2 1 2
compose nws values 0.84 1.26 0.64 0.84 1.26 0.84
compose pfs values 2 2 2 3 3 4
compose firsts_n values 0.42 0.64
compose firsts_p values 0.64 1.0
let i = 0
while i < 6
  let j = 0
  while j < 2
      let value = nfs[i]
      alterparam pass_nf = $&value
      let value = nws[i]
      alterparam pass_nw = $&value
      let value = pfs[i]
      alterparam pass_pf = $&value
      let value = firsts_n[j]
      alterparam first_n = $&value
      let value = firsts_p[j]
      alterparam first_p = $&value
      reset
      op
      let supply_volts = v(vpwr)
      let mux_m = 0
      let mux_x = 0
      let mux_sb = 0
      let xor_m = 0
      let xor_x = 0
      let xor_an = 0
      let xor_bn = 0
      let away = abs(v(xm0.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = abs(v(m0x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = (supply_volts - v(xm0.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = (supply_volts - v(xm1.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = (supply_volts - v(m1x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = (supply_volts - v(xm1.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = abs(v(xm2.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = abs(v(m2x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = (supply_volts - v(xm2.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = (supply_volts - v(xm3.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = (supply_volts - v(m3x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = (supply_volts - v(xm3.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = abs(v(xm4.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = abs(v(m4x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = abs(v(xm4.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = abs(v(xm5.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = abs(v(m5x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = abs(v(xm5.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = (supply_volts - v(xm6.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = (supply_volts - v(m6x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = abs(v(xm6.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = (supply_volts - v(xm7.m)) / supply_volts
      let mux_m = (mux_m + away + abs(mux_m - away)) / 2
      let away = (supply_volts - v(m7x)) / supply_volts
      let mux_x = (mux_x + away + abs(mux_x - away)) / 2
      let away = abs(v(xm7.sb)) / supply_volts
      let mux_sb = (mux_sb + away + abs(mux_sb - away)) / 2
      let away = (supply_volts - v(xx0.m)) / supply_volts
      let xor_m = (xor_m + away + abs(xor_m - away)) / 2
      let away = abs(v(x0x)) / supply_volts
      let xor_x = (xor_x + away + abs(xor_x - away)) / 2
      let away = (supply_volts - v(xx0.an)) / supply_volts
      let xor_an = (xor_an + away + abs(xor_an - away)) / 2
      let away = (supply_volts - v(xx0.bn)) / supply_volts
      let xor_bn = (xor_bn + away + abs(xor_bn - away)) / 2
      let away = abs(v(xx1.m)) / supply_volts
      let xor_m = (xor_m + away + abs(xor_m - away)) / 2
      let away = (supply_volts - v(x1x)) / supply_volts
      let xor_x = (xor_x + away + abs(xor_x - away)) / 2
      let away = abs(v(xx1.an)) / supply_volts
      let xor_an = (xor_an + away + abs(xor_an - away)) / 2
      let away = (supply_volts - v(xx1.bn)) / supply_volts
      let xor_bn = (xor_bn + away + abs(xor_bn - away)) / 2
      let away = abs(v(xx2.m)) / supply_volts
      let xor_m = (xor_m + away + abs(xor_m - away)) / 2
      let away = (supply_volts - v(x2x)) / supply_volts
      let xor_x = (xor_x + away + abs(xor_x - away)) / 2
      let away = (supply_volts - v(xx2.an)) / supply_volts
      let xor_an = (xor_an + away + abs(xor_an - away)) / 2
      let away = abs(v(xx2.bn)) / supply_volts
      let xor_bn = (xor_bn + away + abs(xor_bn - away)) / 2
      let away = (supply_volts - v(xx3.m)) / supply_volts
      let xor_m = (xor_m + away + abs(xor_m - away)) / 2
      let away = abs(v(x3x)) / supply_volts
      let xor_x = (xor_x + away + abs(xor_x - away)) / 2
      let away = abs(v(xx3.an)) / supply_volts
      let xor_an = (xor_an + away + abs(xor_an - away)) / 2
      let away = abs(v(xx3.bn)) / supply_volts
      let xor_bn = (xor_bn + away + abs(xor_bn - away)) / 2
      let mux_m = mux_m * 100
      set mux_m_pct = "$&mux_m"
      let mux_sb = mux_sb * 100
      set mux_sb_pct = "$&mux_sb"
      let mux_x = mux_x * 100
      set mux_x_pct = "$&mux_x"
      let xor_m = xor_m * 100
      set xor_m_pct = "$&xor_m"
      let xor_an = xor_an * 100
      set xor_an_pct = "$&xor_an"
      let xor_bn = xor_bn * 100
      set xor_bn_pct = "$&xor_bn"
      let xor_x = xor_x * 100
      set xor_x_pct = "$&xor_x"
      tran 20n 80u 0 50n
      let half = v(vpwr)[0] / 2
      meas tran mux_a0_1 trig v(dm0a0) val=$&half cross=1 targ v(dm0x) val=$&half cross=1
      meas tran mux_a0_2 trig v(dm0a0) val=$&half cross=2 targ v(dm0x) val=$&half cross=2
      meas tran mux_s_1 trig v(dm1s) val=$&half cross=1 targ v(dm1x) val=$&half cross=1
      meas tran mux_s_2 trig v(dm1s) val=$&half cross=2 targ v(dm1x) val=$&half cross=2
      meas tran xor_a_1 trig v(dx0a) val=$&half cross=1 targ v(dx0x) val=$&half cross=1
      meas tran xor_a_2 trig v(dx0a) val=$&half cross=2 targ v(dx0x) val=$&half cross=2
      meas tran xor_b_1 trig v(dx1b) val=$&half cross=1 targ v(dx1x) val=$&half cross=1
      meas tran xor_b_2 trig v(dx1b) val=$&half cross=2 targ v(dx1x) val=$&half cross=2
      let mux_a0_ns = (mux_a0_1 + mux_a0_2 + abs(mux_a0_1 - mux_a0_2)) / 2 * 1e9
      let mux_s_ns = (mux_s_1 + mux_s_2 + abs(mux_s_1 - mux_s_2)) / 2 * 1e9
      let xor_a_ns = (xor_a_1 + xor_a_2 + abs(xor_a_1 - xor_a_2)) / 2 * 1e9
      let xor_b_ns = (xor_b_1 + xor_b_2 + abs(xor_b_1 - xor_b_2)) / 2 * 1e9
      let mux_m = mux_m * 100
      let mux_x = mux_x * 100
      let mux_sb = mux_sb * 100
      let xor_m = xor_m * 100
      let xor_x = xor_x * 100
      let xor_an = xor_an * 100
      let xor_bn = xor_bn * 100
      let nf = nfs[i]
      let nw = nws[i]
      let pf = pfs[i]
      let fn = firsts_n[j]
      let fp = firsts_p[j]
      echo "pass_nf = $&nf pass_nw = $&nw pass_pf = $&pf first_n = $&fn first_p = $&fp mux_m_pct = $mux_m_pct mux_sb_pct = $mux_sb_pct mux_x_pct = $mux_x_pct xor_m_pct = $xor_m_pct xor_an_pct = $xor_an_pct xor_bn_pct = $xor_bn_pct xor_x_pct = $xor_x_pct mux_a0_ns = $&mux_a0_ns mux_s_ns = $&mux_s_ns xor_a_ns = $&xor_a_ns xor_b_ns = $&xor_b_ns"
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
