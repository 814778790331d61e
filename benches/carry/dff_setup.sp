* dt_dff_1 setup time and clock-to-Q at one corner
* corner.sp, written into the run folder by scripts/benches/carry.tcl, loads the kit's models at one
* corner and sets .temp and the supply. islands.sp, written beside it, gives the island model.
* CLK comes from a buffer of four dt_inv_1 fingers (dt_inv_4) that also drives eight idle flops, as
* in the carry decks, D comes from a dt_inv_1, and Q drives two dt_inv_1 inputs.
* Setup is the least lead of D before CLK, both at 50 % of the supply, at which Q still takes the
* new value no more than 10 % later than with a lead of 20 us. It is found by 12 halvings of the
* window from -5 us to 20 us.

.include corner.sp
.include islands.sp
.include cells.sp
.option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7
.param lead=20u level=1 clock_at=25u ramp=50n

vsupply vpwr 0 {supply}

* Clock, rising at the flops when its source falls
vclock clock_source 0 pwl(0 {supply} {clock_at} {supply} {clock_at+ramp} 0)
xclock1 clock_source clk vpwr 0 dtinv
xclock2 clock_source clk vpwr 0 dtinv
xclock3 clock_source clk vpwr 0 dtinv
xclock4 clock_source clk vpwr 0 dtinv
xclock_wire clock_source clk vpwr 0 dtwire f=4
xidle1 0 clk idle_q1 idle_qn1 vpwr 0 dff
xidle2 0 clk idle_q2 idle_qn2 vpwr 0 dff
xidle3 0 clk idle_q3 idle_qn3 vpwr 0 dff
xidle4 0 clk idle_q4 idle_qn4 vpwr 0 dff
xidle5 vpwr clk idle_q5 idle_qn5 vpwr 0 dff
xidle6 vpwr clk idle_q6 idle_qn6 vpwr 0 dff
xidle7 vpwr clk idle_q7 idle_qn7 vpwr 0 dff
xidle8 vpwr clk idle_q8 idle_qn8 vpwr 0 dff

* Data, taking the new value lead before the clock
vdata data_source 0 pwl(0 {supply*level} {clock_at-lead} {supply*level} {clock_at-lead+ramp} {supply*(1-level)})
xdata data_source d vpwr 0 dtinv

* Flop under test and its load
xflop d clk q qn vpwr 0 dff
xload1 q load1 vpwr 0 dtinv
xload2 q load2 vpwr 0 dtinv
xdata_wire data_source d vpwr 0 dtwire
xload1_net q vpwr 0 dtnet n=1 p=1
xload2_net q vpwr 0 dtnet n=1 p=1

* Old value in every storage node
.ic v(xflop.ms)={supply*(1-level)} v(xflop.msb)={supply*level} v(xflop.msf)={supply*(1-level)}
+ v(xflop.ss)={supply*level} v(xflop.ssb)={supply*(1-level)} v(xflop.ssf)={supply*level}
.ic v(xidle1.ss)={supply} v(xidle2.ss)={supply} v(xidle3.ss)={supply} v(xidle4.ss)={supply}
+ v(xidle5.ss)=0 v(xidle6.ss)=0 v(xidle7.ss)=0 v(xidle8.ss)=0

.control
* Make every figure before the first run, so that it lives in the constant plot across runs
let half = 0
let reference = 0
let passing = 0
let failing = 0
let trial = 0
let step = 0
let final = 0
let late = 0
let setup_rise_ns = 0
let setup_fall_ns = 0
let clock_q_rise_ns = 0
let clock_q_fall_ns = 0

foreach level 1 0
  alterparam level = $level

  * Time the flop with D long before the clock
  alterparam lead = 20u
  reset
  tran 10n 40u 0 200n
  let half = v(vpwr)[0] / 2
  meas tran clock_edge when v(clk)=$&half rise=1
  meas tran q_edge when v(q)=$&half cross=last
  let reference = q_edge - clock_edge
  let passing = 20u
  let failing = -5u

  * Halve the lead window, keeping the least lead that still captures in time
  let step = 0
  while step lt 12
    let trial = (passing + failing) / 2
    alterparam lead = $&trial
    reset
    tran 10n 40u 0 200n
    let final = v(q)[length(v(q)) - 1]
    if ($level eq 1 and final gt half) or ($level eq 0 and final lt half)
      meas tran q_edge when v(q)=$&half cross=last
      meas tran clock_edge when v(clk)=$&half rise=1
      let late = q_edge - clock_edge
      if late le reference * 1.1
        let passing = trial
      else
        let failing = trial
      end
    else
      let failing = trial
    end
    let step = step + 1
  end

  * Measure the lead at the passing point
  alterparam lead = $&passing
  reset
  tran 10n 40u 0 200n
  meas tran clock_edge when v(clk)=$&half rise=1
  meas tran d_edge when v(d)=$&half cross=1
  if $level eq 1
    let setup_rise_ns = (clock_edge - d_edge) * 1e9
    let clock_q_rise_ns = reference * 1e9
  else
    let setup_fall_ns = (clock_edge - d_edge) * 1e9
    let clock_q_fall_ns = reference * 1e9
  end
end
echo "setup_rise_ns = $&setup_rise_ns setup_fall_ns = $&setup_fall_ns clock_q_rise_ns = $&clock_q_rise_ns clock_q_fall_ns = $&clock_q_fall_ns"
.endc
.end
