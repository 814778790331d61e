* Power-up state of dt_dff_1 after a supply ramp, with CLK and D held low
* Each flop has its own supply, which ramps from 0 V to the corner's supply in 1 us or in 1 ms and
* then holds. CLK and D are held low by dt_inv_1 drivers whose inputs follow that supply, and Q
* drives four dt_inv_1 inputs. No node is set at the start, so every node starts at 0 V. Q is read
* 100 us after the fast ramp ends and 1 ms after the slow one ends, as a share of the supply.

.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7

vfast fast_vpwr 0 pwl(0 0 1e-6 {vdd})
vslow slow_vpwr 0 pwl(0 0 1e-3 {vdd})

* Flop on the supply that ramps in 1 us
xfast_clk fast_vpwr fast_clk fast_vpwr 0 dt_inv_1
xfast_d fast_vpwr fast_d fast_vpwr 0 dt_inv_1
xfast fast_clk fast_d fast_q fast_vpwr 0 dt_dff_1
xfast_l1 fast_q fast_l1 fast_vpwr 0 dt_inv_1
xfast_l2 fast_q fast_l2 fast_vpwr 0 dt_inv_1
xfast_l3 fast_q fast_l3 fast_vpwr 0 dt_inv_1
xfast_l4 fast_q fast_l4 fast_vpwr 0 dt_inv_1

* Flop on the supply that ramps in 1 ms
xslow_clk slow_vpwr slow_clk slow_vpwr 0 dt_inv_1
xslow_d slow_vpwr slow_d slow_vpwr 0 dt_inv_1
xslow slow_clk slow_d slow_q slow_vpwr 0 dt_dff_1
xslow_l1 slow_q slow_l1 slow_vpwr 0 dt_inv_1
xslow_l2 slow_q slow_l2 slow_vpwr 0 dt_inv_1
xslow_l3 slow_q slow_l3 slow_vpwr 0 dt_inv_1
xslow_l4 slow_q slow_l4 slow_vpwr 0 dt_inv_1

.control
tran 1e-7 2e-3
meas tran fast_level find v(fast_q) at=101e-6
meas tran fast_supply find v(fast_vpwr) at=101e-6
meas tran slow_level find v(slow_q) at=2e-3
meas tran slow_supply find v(slow_vpwr) at=2e-3
let fast_share = fast_level / fast_supply
let slow_share = slow_level / slow_supply

* Distance of each Q from its nearer rail, in per cent of the supply
let fast_away = (fast_share + (1 - fast_share) - abs(fast_share - (1 - fast_share))) / 2 * 100
let slow_away = (slow_share + (1 - slow_share) - abs(slow_share - (1 - slow_share))) / 2 * 100
let rail_pct = (fast_away + slow_away + abs(fast_away - slow_away)) / 2
echo "dt_dff_1_fast_q = $&fast_share"
echo "dt_dff_1_slow_q = $&slow_share"
echo "dt_dff_1_rail_pct = $&rail_pct"
.endc
.end
