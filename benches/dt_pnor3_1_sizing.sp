* dt_pnor3_1 sizing: output levels under four dt_inv_1 inputs, on the schematic
* corner.sp, written by make sizing-pnor into the run folder, loads the kit's combined models at one
* point and sets .temp and the supply. Each device is a number of like fingers, given as m= with the
* width and junction geometry of one finger, so that it carries the current a micrometre of that
* finger width and not of one wide device. Source and drain reach 0.305 um past the gate, so
* AS = AD = 0.305 W and PS = PD = 2 (W + 0.305) for each finger.

.include corner.sp
.param length=0.17 reach=0.305
.param load_fingers=1 load_width=0.5 down_fingers=14 down_width=0.84

* dt_inv_1 at the sizes of its sizing bench
.subckt unit_inv a y vpwr vgnd
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt w=0.64 l={length} as={0.64*reach} ad={0.64*reach}
+ ps={2*(0.64+reach)} pd={2*(0.64+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w=1.0 l={length} as={1.0*reach} ad={1.0*reach}
+ ps={2*(1.0+reach)} pd={2*(1.0+reach)}
.ends

* DT pfet load, gate and body on VGND, and a DT nfet pull-down for each input
.subckt sized_pnor3 a b c y vpwr vgnd load_fingers=1 load_width=0.5 down_fingers=14 down_width=0.84
xload y vgnd vpwr vgnd sky130_fd_pr__pfet_01v8 m={load_fingers} w={load_width} l={length}
+ as={load_width*reach} ad={load_width*reach} ps={2*(load_width+reach)} pd={2*(load_width+reach)}
xa y a vgnd a sky130_fd_pr__nfet_01v8_lvt m={down_fingers} w={down_width} l={length}
+ as={down_width*reach} ad={down_width*reach} ps={2*(down_width+reach)} pd={2*(down_width+reach)}
xb y b vgnd b sky130_fd_pr__nfet_01v8_lvt m={down_fingers} w={down_width} l={length}
+ as={down_width*reach} ad={down_width*reach} ps={2*(down_width+reach)} pd={2*(down_width+reach)}
xc y c vgnd c sky130_fd_pr__nfet_01v8_lvt m={down_fingers} w={down_width} l={length}
+ as={down_width*reach} ad={down_width*reach} ps={2*(down_width+reach)} pd={2*(down_width+reach)}
.ends

vsupply vpwr 0 {supply}

* All inputs low: the output should sit at VPWR
xhigh 0 0 0 high_y vpwr 0 sized_pnor3 load_fingers={load_fingers} load_width={load_width}
+ down_fingers={down_fingers} down_width={down_width}
xhigh1 high_y high_1 vpwr 0 unit_inv
xhigh2 high_y high_2 vpwr 0 unit_inv
xhigh3 high_y high_3 vpwr 0 unit_inv
xhigh4 high_y high_4 vpwr 0 unit_inv

* Input A alone on: the output should sit at VGND. The inputs are alike, so A stands for each.
xone vpwr 0 0 one_y vpwr 0 sized_pnor3 load_fingers={load_fingers} load_width={load_width}
+ down_fingers={down_fingers} down_width={down_width}
xone1 one_y one_1 vpwr 0 unit_inv
xone2 one_y one_2 vpwr 0 unit_inv
xone3 one_y one_3 vpwr 0 unit_inv
xone4 one_y one_4 vpwr 0 unit_inv

* All inputs on: the output should sit at VGND
xall vpwr vpwr vpwr all_y vpwr 0 sized_pnor3 load_fingers={load_fingers} load_width={load_width}
+ down_fingers={down_fingers} down_width={down_width}
xall1 all_y all_1 vpwr 0 unit_inv
xall2 all_y all_2 vpwr 0 unit_inv
xall3 all_y all_3 vpwr 0 unit_inv
xall4 all_y all_4 vpwr 0 unit_inv

* Body current of input A at each rail, beside that of a dt_inv_1 input, as the characteriser takes it
vbody_on body_on 0 {supply}
vbody_off body_off 0 0
xbody_on body_on 0 0 body_on_y vpwr 0 sized_pnor3 load_fingers={load_fingers} load_width={load_width}
+ down_fingers={down_fingers} down_width={down_width}
xbody_off body_off 0 0 body_off_y vpwr 0 sized_pnor3 load_fingers={load_fingers} load_width={load_width}
+ down_fingers={down_fingers} down_width={down_width}
vunit_on unit_on 0 {supply}
vunit_off unit_off 0 0
xunit_on unit_on unit_on_y vpwr 0 unit_inv
xunit_off unit_off unit_off_y vpwr 0 unit_inv

* A dt_inv_1 holding input A high
xdriver 0 driven vpwr 0 unit_inv
xdriven driven 0 0 driven_y vpwr 0 sized_pnor3 load_fingers={load_fingers} load_width={load_width}
+ down_fingers={down_fingers} down_width={down_width}

* Sweep the load and the pull-downs, one line for each size. The load stays one finger, because one
* DT pfet finger of 0.5 um already holds the output high, and more only costs pull-down width.
.control
foreach load_count 1
  foreach load_size 0.42 0.48 0.5 0.55
    foreach down_count 12 13 14 15
      foreach down_size 0.8 0.84
        alterparam load_fingers = $load_count
        alterparam load_width = $load_size
        alterparam down_fingers = $down_count
        alterparam down_width = $down_size
        reset
        op
        let supply_volts = v(vpwr)
        let high_pct = (supply_volts - v(high_y)) / supply_volts * 100
        let one_low_pct = v(one_y) / supply_volts * 100
        let all_low_pct = v(all_y) / supply_volts * 100
        let input_body = max(abs(i(vbody_on)), abs(i(vbody_off)))
        let unit_body = max(abs(i(vunit_on)), abs(i(vunit_off)))
        let fanout_load = input_body / unit_body
        let driver_high_pct = (supply_volts - v(driven)) / supply_volts * 100
        echo "load_fingers = $load_count load_width = $load_size down_fingers = $down_count down_width = $down_size high_pct = $&high_pct one_low_pct = $&one_low_pct all_low_pct = $&all_low_pct fanout_load = $&fanout_load driver_high_pct = $&driver_high_pct"
      end
    end
  end
end
.endc
.end
