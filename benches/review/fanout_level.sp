* Second review, case 4: dt_inv_1 output low against fan-out at fs, 70 C, 0.45 V
* The schematic inverter with the drawn sizes and junction geometry drives N like inverters.
* Run with make review; prints the output low for 4, 8 and 12 loads.

* models.spice, written by make review into the run folder, holds the kit's fs models.
.include models.spice
.temp 70
.param reach=0.305

.subckt sized_inv a y vpwr
xn y a 0 a sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.17 as={0.64*reach} ad={0.64*reach}
+ ps={2*(0.64+reach)} pd={2*(0.64+reach)}
xp y a vpwr a sky130_fd_pr__pfet_01v8 w=1.0 l=0.17 as={1.0*reach} ad={1.0*reach}
+ ps={2*(1.0+reach)} pd={2*(1.0+reach)}
.ends

vsupply vpwr 0 0.45
x4 vpwr y4 vpwr sized_inv
x4l1 y4 n4_1 vpwr sized_inv
x4l2 y4 n4_2 vpwr sized_inv
x4l3 y4 n4_3 vpwr sized_inv
x4l4 y4 n4_4 vpwr sized_inv
x8 vpwr y8 vpwr sized_inv
x8l1 y8 n8_1 vpwr sized_inv
x8l2 y8 n8_2 vpwr sized_inv
x8l3 y8 n8_3 vpwr sized_inv
x8l4 y8 n8_4 vpwr sized_inv
x8l5 y8 n8_5 vpwr sized_inv
x8l6 y8 n8_6 vpwr sized_inv
x8l7 y8 n8_7 vpwr sized_inv
x8l8 y8 n8_8 vpwr sized_inv
x12 vpwr y12 vpwr sized_inv
x12l1 y12 n12_1 vpwr sized_inv
x12l2 y12 n12_2 vpwr sized_inv
x12l3 y12 n12_3 vpwr sized_inv
x12l4 y12 n12_4 vpwr sized_inv
x12l5 y12 n12_5 vpwr sized_inv
x12l6 y12 n12_6 vpwr sized_inv
x12l7 y12 n12_7 vpwr sized_inv
x12l8 y12 n12_8 vpwr sized_inv
x12l9 y12 n12_9 vpwr sized_inv
x12l10 y12 n12_10 vpwr sized_inv
x12l11 y12 n12_11 vpwr sized_inv
x12l12 y12 n12_12 vpwr sized_inv

.control
op
let four = v(y4) / 0.45 * 100
let eight = v(y8) / 0.45 * 100
let twelve = v(y12) / 0.45 * 100
echo "fanout 4 low_pct = $&four"
echo "fanout 8 low_pct = $&eight"
echo "fanout 12 low_pct = $&twelve"
.endc
.end
