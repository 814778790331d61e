* Lowest working supply under a load of four dt_inv_1 inputs
* The supply is swept down from the corner's value in 5 mV steps. The figure is the last supply
* before the first one at which an output leaves 10 % of its expected rail. No line is printed
* when the corner's own supply already fails, so the row fails rather than reading a value.

vsupply vpwr 0 {vdd}
.include "$ROOT/benches/loads/dt_inv_1.sp"

.control
op
let start = v(vpwr)
dc vsupply $&start 0.05 -0.005
let supply = v(vpwr)
let from_high = (supply - v(inv1_lo_y)) / supply
let from_low = abs(v(inv1_hi_y)) / supply
let count = length(supply)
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
.endc
.end
