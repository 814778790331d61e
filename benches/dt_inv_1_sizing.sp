* dt_inv_1 sizing: output levels under four like inverters, on the schematic
* corner.sp, written by make sizing into the run folder, loads the kit's combined models at one
* corner and sets .temp and the supply. Junction geometry follows the drawn cell: source and drain
* reach 0.305 um past the gate, so AS = AD = 0.305 W and PS = PD = 2 (W + 0.305).

.include corner.sp
.param wn=0.64 wp=1.0 length=0.17 reach=0.305

.subckt sized_inv a y vpwr vgnd wn=0.64 wp=1.0
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt w={wn} l={length} as={wn*reach} ad={wn*reach}
+ ps={2*(wn+reach)} pd={2*(wn+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w={wp} l={length} as={wp*reach} ad={wp*reach}
+ ps={2*(wp+reach)} pd={2*(wp+reach)}
.ends

vsupply vpwr 0 {supply}

* Input low: the output should sit at VPWR
xlo0 0 lo_y vpwr 0 sized_inv wn={wn} wp={wp}
xlo1 lo_y lo_1 vpwr 0 sized_inv wn={wn} wp={wp}
xlo2 lo_y lo_2 vpwr 0 sized_inv wn={wn} wp={wp}
xlo3 lo_y lo_3 vpwr 0 sized_inv wn={wn} wp={wp}
xlo4 lo_y lo_4 vpwr 0 sized_inv wn={wn} wp={wp}

* Input high: the output should sit at VGND
xhi0 vpwr hi_y vpwr 0 sized_inv wn={wn} wp={wp}
xhi1 hi_y hi_1 vpwr 0 sized_inv wn={wn} wp={wp}
xhi2 hi_y hi_2 vpwr 0 sized_inv wn={wn} wp={wp}
xhi3 hi_y hi_3 vpwr 0 sized_inv wn={wn} wp={wp}
xhi4 hi_y hi_4 vpwr 0 sized_inv wn={wn} wp={wp}

* Input driven low and high by a like inverter whose own input comes from a like inverter on a rail,
* as the level bench drives it
xdlo_first 0 dlo_first vpwr 0 sized_inv wn={wn} wp={wp}
xdlo_driver dlo_first dlo_a vpwr 0 sized_inv wn={wn} wp={wp}
xdlo0 dlo_a dlo_y vpwr 0 sized_inv wn={wn} wp={wp}
xdlo1 dlo_y dlo_1 vpwr 0 sized_inv wn={wn} wp={wp}
xdlo2 dlo_y dlo_2 vpwr 0 sized_inv wn={wn} wp={wp}
xdlo3 dlo_y dlo_3 vpwr 0 sized_inv wn={wn} wp={wp}
xdlo4 dlo_y dlo_4 vpwr 0 sized_inv wn={wn} wp={wp}
xdhi_first vpwr dhi_first vpwr 0 sized_inv wn={wn} wp={wp}
xdhi_driver dhi_first dhi_a vpwr 0 sized_inv wn={wn} wp={wp}
xdhi0 dhi_a dhi_y vpwr 0 sized_inv wn={wn} wp={wp}
xdhi1 dhi_y dhi_1 vpwr 0 sized_inv wn={wn} wp={wp}
xdhi2 dhi_y dhi_2 vpwr 0 sized_inv wn={wn} wp={wp}
xdhi3 dhi_y dhi_3 vpwr 0 sized_inv wn={wn} wp={wp}
xdhi4 dhi_y dhi_4 vpwr 0 sized_inv wn={wn} wp={wp}

.control
foreach n 0.42 0.55 0.64 0.74 0.84
  foreach p 0.55 0.74 0.84 1.0
    alterparam wn = $n
    alterparam wp = $p
    reset
    op
    let from_high = (v(vpwr) - v(lo_y)) / v(vpwr) * 100
    let from_low = abs(v(hi_y)) / v(vpwr) * 100
    let driven_high = (v(vpwr) - v(dlo_y)) / v(vpwr) * 100
    let driven_low = abs(v(dhi_y)) / v(vpwr) * 100
    echo "wn = $n wp = $p high_pct = $&from_high low_pct = $&from_low driven_high_pct = $&driven_high driven_low_pct = $&driven_low"
  end
end
.endc
.end
