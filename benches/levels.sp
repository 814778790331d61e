* Output levels under a load of four dt_inv_1 inputs
* Each output is compared with the rail that its input vector should give, never with the nearer one.
* For each cell, the nets listed under high should sit at VPWR and those under low at VGND.

vsupply vpwr 0 {vdd}
.include "$ROOT/benches/loads/dt_inv_1.sp"
.include "$ROOT/benches/loads/dt_buf_1.sp"

.control
op
let supply = v(vpwr)

* dt_inv_1
let from_high = (supply - v(inv1_lo_y)) / supply * 100
let from_low = abs(v(inv1_hi_y)) / supply * 100
let worst = from_high
if from_low > from_high
  let worst = from_low
end
echo "dt_inv_1_high_pct = $&from_high"
echo "dt_inv_1_low_pct = $&from_low"
echo "dt_inv_1_pct = $&worst"

* dt_buf_1
let from_high = (supply - v(buf1_hi_x)) / supply * 100
let from_low = abs(v(buf1_lo_x)) / supply * 100
let worst = from_high
if from_low > from_high
  let worst = from_low
end
echo "dt_buf_1_high_pct = $&from_high"
echo "dt_buf_1_low_pct = $&from_low"
echo "dt_buf_1_pct = $&worst"
.endc
.end
