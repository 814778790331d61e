* Lowest working supply under a load of four dt_inv_1 inputs
* The supply is swept down from the corner's value in 5 mV steps. A cell's figure is the last supply
* before the first one at which one of its outputs leaves 10 % of its expected rail. No line is
* printed for a cell whose outputs already fail at the corner's own supply, so its row fails
* rather than reading a value.

vsupply vpwr 0 {vdd}
.include "$ROOT/benches/loads/dt_inv_1.sp"
.include "$ROOT/benches/loads/dt_buf_1.sp"

.control
op
let start = v(vpwr)
dc vsupply $&start 0.05 -0.005
let supply = v(vpwr)
let count = length(supply)

* dt_inv_1
let from_high = (supply - v(inv1_lo_y)) / supply
let from_low = abs(v(inv1_hi_y)) / supply
let index = 0
let working = 0
while index < count
  if (from_high[index] > 0.1) | (from_low[index] > 0.1)
    break
  end
  let lowest = supply[index]
  let working = 1
  let index = index + 1
end
if working > 0
  echo "dt_inv_1_v = $&lowest"
end

* dt_buf_1
let from_high = (supply - v(buf1_hi_x)) / supply
let from_low = abs(v(buf1_lo_x)) / supply
let index = 0
let working = 0
while index < count
  if (from_high[index] > 0.1) | (from_low[index] > 0.1)
    break
  end
  let lowest = supply[index]
  let working = 1
  let index = index + 1
end
if working > 0
  echo "dt_buf_1_v = $&lowest"
end
.endc
.end
