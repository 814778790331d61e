* dt_pnor2_1 sizing: output levels under four dt_inv_1 inputs, on the schematic
* corner.sp, written by make sizing-pnor into the run folder, loads the kit's combined models at one
* point and sets .temp and the supply. Every device is written finger by finger as the layout draws
* it, so that it carries the current of its own finger width and the junctions that extraction gives.
* A finger owns 0.16 um of a contact column that it shares with the next finger and 0.305 um of one
* at the end of its strip, so that side of it is 0.16 W with a perimeter of 0.32 + W, or 0.305 W
* with 0.61 + 2 W.

.include corner.sp
.param length=0.17 shared=0.16 reach=0.305
.param load_fingers=13 load_width=0.84 load_length=0.20 down_fingers=14 down_width=0.84

* dt_inv_1 at its drawn sizes, each device one finger between two end columns
.subckt unit_inv a y vpwr vgnd
xn y a vgnd a sky130_fd_pr__nfet_01v8_lvt w=0.64 l={length} as={0.64*reach} ad={0.64*reach}
+ ps={2*(0.64+reach)} pd={2*(0.64+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w=1.0 l={length} as={1.0*reach} ad={1.0*reach}
+ ps={2*(1.0+reach)} pd={2*(1.0+reach)}
.ends

* A strip of DT nfet fingers between Y and VGND, gate and body on the input. Its columns alternate
* from a VGND end, so the far end is VGND for an even count and Y for an odd one. The strip needs
* three fingers at least.
.subckt down_strip y a vgnd fingers=14 width=0.84
.param odd={fingers - 2*floor(fingers/2)}
xinner y a vgnd a sky130_fd_pr__nfet_01v8_lvt m={fingers-2} w={width} l={length}
+ ad={shared*width} pd={2*shared+width} as={shared*width} ps={2*shared+width}
xfirst y a vgnd a sky130_fd_pr__nfet_01v8_lvt w={width} l={length}
+ ad={shared*width} pd={2*shared+width} as={reach*width} ps={2*(reach+width)}
xlast y a vgnd a sky130_fd_pr__nfet_01v8_lvt w={width} l={length}
+ ad={odd ? reach*width : shared*width} pd={odd ? 2*(reach+width) : 2*shared+width}
+ as={odd ? shared*width : reach*width} ps={odd ? 2*shared+width : 2*(reach+width)}
.ends

* A strip of plain pfet load fingers between Y and VPWR, gate on VGND and body on VPWR. Its columns
* alternate from a VPWR end, so the far end is VPWR for an even count and Y for an odd one. The
* strip needs three fingers at least.
.subckt load_strip y vpwr vgnd fingers=13 width=0.84 gate_length=0.20
.param odd={fingers - 2*floor(fingers/2)}
xinner y vgnd vpwr vpwr sky130_fd_pr__pfet_01v8 m={fingers-2} w={width} l={gate_length}
+ ad={shared*width} pd={2*shared+width} as={shared*width} ps={2*shared+width}
xfirst y vgnd vpwr vpwr sky130_fd_pr__pfet_01v8 w={width} l={gate_length}
+ ad={shared*width} pd={2*shared+width} as={reach*width} ps={2*(reach+width)}
xlast y vgnd vpwr vpwr sky130_fd_pr__pfet_01v8 w={width} l={gate_length}
+ ad={odd ? reach*width : shared*width} pd={odd ? 2*(reach+width) : 2*shared+width}
+ as={odd ? shared*width : reach*width} ps={odd ? 2*shared+width : 2*(reach+width)}
.ends

* The cell at the size of the sweep's point
.subckt sized_pnor2 a b y vpwr vgnd
xload y vpwr vgnd load_strip fingers={load_fingers} width={load_width} gate_length={load_length}
xa y a vgnd down_strip fingers={down_fingers} width={down_width}
xb y b vgnd down_strip fingers={down_fingers} width={down_width}
.ends

* An input driven as on a chip, by a dt_inv_1 whose own input comes from a dt_inv_1 on a rail
.subckt input_drive rail y vpwr vgnd
xfirst rail first vpwr vgnd unit_inv
xdriver first y vpwr vgnd unit_inv
.ends

* Four dt_inv_1 inputs on an output
.subckt four_loads y vpwr vgnd
x1 y load_1 vpwr vgnd unit_inv
x2 y load_2 vpwr vgnd unit_inv
x3 y load_3 vpwr vgnd unit_inv
x4 y load_4 vpwr vgnd unit_inv
.ends

vsupply vpwr 0 {supply}

* All inputs low: the output should sit at VPWR
xhigh 0 0 high_y vpwr 0 sized_pnor2
xhigh_load high_y vpwr 0 four_loads

* Input A alone on: the output should sit at VGND. The inputs are alike, so A stands for each.
xone vpwr 0 one_y vpwr 0 sized_pnor2
xone_load one_y vpwr 0 four_loads

* All inputs on: the output should sit at VGND
xall vpwr vpwr all_y vpwr 0 sized_pnor2
xall_load all_y vpwr 0 four_loads

* Body current of input A at each rail, beside that of a dt_inv_1 input, as the characteriser takes it
vbody_on body_on 0 {supply}
vbody_off body_off 0 0
xbody_on body_on 0 body_on_y vpwr 0 sized_pnor2
xbody_off body_off 0 body_off_y vpwr 0 sized_pnor2
vunit_on unit_on 0 {supply}
vunit_off unit_off 0 0
xunit_on unit_on unit_on_y vpwr 0 unit_inv
xunit_off unit_off unit_off_y vpwr 0 unit_inv

* A dt_inv_1 holding input A high
xdriver 0 driven vpwr 0 unit_inv
xdriven driven 0 driven_y vpwr 0 sized_pnor2

* Input A driven high and B driven low: the output should sit at VGND
xdriven_low_a vpwr driven_low_a vpwr 0 input_drive
xdriven_low_b 0 driven_low_b vpwr 0 input_drive
xdriven_low driven_low_a driven_low_b driven_low_y vpwr 0 sized_pnor2
xdriven_low_load driven_low_y vpwr 0 four_loads

* All inputs driven low: the output should sit at VPWR
xdriven_high_a 0 driven_high_a vpwr 0 input_drive
xdriven_high_b 0 driven_high_b vpwr 0 input_drive
xdriven_high driven_high_a driven_high_b driven_high_y vpwr 0 sized_pnor2
xdriven_high_load driven_high_y vpwr 0 four_loads

* Input A falling from high to low with B low, the output rising into 7.44 fF, the second load of the
* characteriser's grid, beside the 4.6 fF of wiring that the drawn cell's output carries. A rise past
* the library's largest slew of 2400 ns at ss_000C_0v45 leaves the cell unable to drive a buffer
* within its max_transition.
vfall fall_a 0 pwl(0 {supply} 1u {supply} 1.0006u 0)
xrise fall_a 0 rise_y vpwr 0 sized_pnor2
crise rise_y 0 7.44f
cwire rise_y 0 4.6f

* Sweep the load's fingers, their width and gate length, and the pull-downs, one line for each size.
* The pull-down fingers stay 0.84 um wide, as drawn.
.control
foreach load_count 5 7 13 14
  foreach load_size 0.84 0.64
    foreach load_gate 0.17 0.18 0.20
      foreach down_count 13 14 15
        foreach down_size 0.84
          alterparam load_fingers = $load_count
          alterparam load_width = $load_size
          alterparam load_length = $load_gate
          alterparam down_fingers = $down_count
          alterparam down_width = $down_size
          reset
          * Time the rise from 20 % to 80 % of the way from the output's low level to its level at the
          * end, because the output of a size far from the choice need not come near either rail
          tran 10n 40u
          meas tran rise_low find v(rise_y) at=0.99u
          meas tran rise_high find v(rise_y) at=40u
          let rise_from = rise_low + 0.2 * (rise_high - rise_low)
          let rise_to = rise_low + 0.8 * (rise_high - rise_low)
          meas tran rise_start when v(rise_y)=$&rise_from rise=1
          meas tran rise_end when v(rise_y)=$&rise_to rise=1
          let rise_ns = (rise_end - rise_start) * 1e9
          * Keep the rise in a control variable, because the op below starts a plot of its own
          set rise_text = "$&rise_ns"
          op
          let supply_volts = v(vpwr)
          let high_pct = (supply_volts - v(high_y)) / supply_volts * 100
          let one_low_pct = v(one_y) / supply_volts * 100
          let all_low_pct = v(all_y) / supply_volts * 100
          let input_body = max(abs(i(vbody_on)), abs(i(vbody_off)))
          let unit_body = max(abs(i(vunit_on)), abs(i(vunit_off)))
          let fanout_load = input_body / unit_body
          let driver_high_pct = (supply_volts - v(driven)) / supply_volts * 100
          let driven_high_pct = (supply_volts - v(driven_high_y)) / supply_volts * 100
          let driven_low_pct = v(driven_low_y) / supply_volts * 100
          echo "load_fingers = $load_count load_width = $load_size load_length = $load_gate down_fingers = $down_count down_width = $down_size high_pct = $&high_pct one_low_pct = $&one_low_pct all_low_pct = $&all_low_pct fanout_load = $&fanout_load driver_high_pct = $&driver_high_pct driven_high_pct = $&driven_high_pct driven_low_pct = $&driven_low_pct rise_ns = $rise_text"
        end
      end
    end
  end
end
.endc
.end
