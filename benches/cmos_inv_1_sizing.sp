* cmos_inv_1 sizing: levels and delay between dt_inv_1 stages

* The run folder gives corner.sp, the corner header of scripts/corner_header.tcl, and cells.sp,
* which includes the extracted dt_inv_1 and defines under_test (pins a y vpwr vgnd) with .csparam
* sweep: plain_inv below with sweep=1 to try every size, or an extracted cmos_inv_1 with sweep=0.
.include corner.sp
.include cells.sp

* Tighten the tolerances as the level bench does, because with the default ones a delay of 8 ns at
* ff_070C_0v55 came out under 1 ns.
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7
.param length=0.17 reach=0.305
.param p_fingers=1 p_width=0.84 n_fingers=1 n_width=1.26

* Body-tied inverter: plain fingers of like width, each with both junctions outside
.subckt plain_inv a y vpwr vgnd
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt m={n_fingers} w={n_width} l={length}
+ as={n_width*reach} ad={n_width*reach} ps={2*(n_width+reach)} pd={2*(n_width+reach)}
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 m={p_fingers} w={p_width} l={length}
+ as={p_width*reach} ad={p_width*reach} ps={2*(p_width+reach)} pd={2*(p_width+reach)}
.ends

* Load of four dt_inv_1 inputs
.subckt four y vpwr vgnd
xl1 y l1 vpwr vgnd dt_inv_1
xl2 y l2 vpwr vgnd dt_inv_1
xl3 y l3 vpwr vgnd dt_inv_1
xl4 y l4 vpwr vgnd dt_inv_1
.ends

vsupply vpwr 0 {supply}

* Input low: a dt_inv_1 from VPWR drives A, and Y should sit at VPWR
xlo_driver vpwr lo_a vpwr 0 dt_inv_1
xlo lo_a lo_y vpwr 0 under_test
xlo_load lo_y vpwr 0 four

* Input high: a dt_inv_1 from VGND drives A, and Y should sit at VGND
xhi_driver 0 hi_a vpwr 0 dt_inv_1
xhi hi_a hi_y vpwr 0 under_test
xhi_load hi_y vpwr 0 four

* Delay: a dt_inv_1 fed by a pulse drives A
vpulse pulse 0 pulse(0 {supply} 1u 100n 100n 40u 80u)
xdelay_driver pulse delay_a vpwr 0 dt_inv_1
xdelay delay_a delay_y vpwr 0 under_test
xdelay_load delay_y vpwr 0 four

* One line a size: each level's distance from its expected rail as a share of the supply, and the
* delay from A to Y at half the supply for Y rising and falling. The line of an extracted cell has
* no sizes.
.control
compose p_fingers_tried values 1 2 4 4 5 6 7 7 7 8 5 6 6 7
compose p_widths_tried values 1.0 0.84 0.84 0.84 0.84 0.84 0.84 0.84 0.84 0.84 1.0 1.0 1.0 1.0
compose n_fingers_tried values 1 1 1 2 1 1 2 1 1 1 1 1 1 1
compose n_widths_tried values 0.64 1.26 1.26 1.26 2.52 2.52 1.26 1.89 2.52 2.52 2.52 1.89 2.52 2.52
let rows = length(p_fingers_tried)
set sweep_sizes = 1
if sweep = 0
  set sweep_sizes = 0
  let rows = 1
end
let i = 0
while i < rows
  if $sweep_sizes = 1
    let value = p_fingers_tried[i]
    alterparam p_fingers = $&value
    let value = p_widths_tried[i]
    alterparam p_width = $&value
    let value = n_fingers_tried[i]
    alterparam n_fingers = $&value
    let value = n_widths_tried[i]
    alterparam n_width = $&value
    reset
  end

  * Measure both levels
  op
  let high = (v(vpwr) - v(lo_y)) / v(vpwr) * 100
  let low = abs(v(hi_y)) / v(vpwr) * 100
  set high_pct = "$&high"
  set low_pct = "$&low"

  * Time both edges
  tran 20n 80u 0 50n
  let half = v(vpwr)[0] / 2
  meas tran rise trig v(delay_a) val=$&half cross=1 targ v(delay_y) val=$&half cross=1
  meas tran fall trig v(delay_a) val=$&half cross=2 targ v(delay_y) val=$&half cross=2
  let rise_ns = rise * 1e9
  let fall_ns = fall * 1e9

  if $sweep_sizes = 1
    let pf = p_fingers_tried[i]
    let pw = p_widths_tried[i]
    let nf = n_fingers_tried[i]
    let nw = n_widths_tried[i]
    echo "p_fingers = $&pf p_width = $&pw n_fingers = $&nf n_width = $&nw high_pct = $high_pct low_pct = $low_pct rise_ns = $&rise_ns fall_ns = $&fall_ns"
  else
    echo "high_pct = $high_pct low_pct = $low_pct rise_ns = $&rise_ns fall_ns = $&fall_ns"
  end
  let i = i + 1
end
.endc
.end
