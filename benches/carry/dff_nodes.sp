* dt_dff_1 storage-node levels, both clock phases and both stored values
* corner.sp, written into the run folder by scripts/benches/carry.tcl, loads the kit's models at one
* corner and sets .temp and the supply. Each flop's D and CLK have a dt_inv_1 of their own, driven
* from a rail, and Q drives one dt_inv_1. Each flop starts in its state from .ic and is left for 100 us, the last 1 us taken, because an
* operating point of a closed latch loop may land on either state or on its trip point.

.include corner.sp
.include cells.sp

vsupply vpwr 0 {supply}

* CLK low: the master follows D, the slave holds Q
* Each name gives CLK, D and the held value.
xd0d0q0 vpwr d_0d0q0 vpwr 0 dtinv
xc0d0q0 vpwr clk_0d0q0 vpwr 0 dtinv
x0d0q0 d_0d0q0 clk_0d0q0 q_0d0q0 qn_0d0q0 vpwr 0 dff
xd0d0q1 vpwr d_0d0q1 vpwr 0 dtinv
xc0d0q1 vpwr clk_0d0q1 vpwr 0 dtinv
x0d0q1 d_0d0q1 clk_0d0q1 q_0d0q1 qn_0d0q1 vpwr 0 dff
xd0d1q0 0 d_0d1q0 vpwr 0 dtinv
xc0d1q0 vpwr clk_0d1q0 vpwr 0 dtinv
x0d1q0 d_0d1q0 clk_0d1q0 q_0d1q0 qn_0d1q0 vpwr 0 dff
xd0d1q1 0 d_0d1q1 vpwr 0 dtinv
xc0d1q1 vpwr clk_0d1q1 vpwr 0 dtinv
x0d1q1 d_0d1q1 clk_0d1q1 q_0d1q1 qn_0d1q1 vpwr 0 dff

* CLK high: the master holds, the slave follows it
xd1d0q0 vpwr d_1d0q0 vpwr 0 dtinv
xc1d0q0 0 clk_1d0q0 vpwr 0 dtinv
x1d0q0 d_1d0q0 clk_1d0q0 q_1d0q0 qn_1d0q0 vpwr 0 dff
xd1d0q1 vpwr d_1d0q1 vpwr 0 dtinv
xc1d0q1 0 clk_1d0q1 vpwr 0 dtinv
x1d0q1 d_1d0q1 clk_1d0q1 q_1d0q1 qn_1d0q1 vpwr 0 dff
xd1d1q0 0 d_1d1q0 vpwr 0 dtinv
xc1d1q0 0 clk_1d1q0 vpwr 0 dtinv
x1d1q0 d_1d1q0 clk_1d1q0 q_1d1q0 qn_1d1q0 vpwr 0 dff
xd1d1q1 0 d_1d1q1 vpwr 0 dtinv
xc1d1q1 0 clk_1d1q1 vpwr 0 dtinv
x1d1q1 d_1d1q1 clk_1d1q1 q_1d1q1 qn_1d1q1 vpwr 0 dff

* Q loads
xl0d0q0 q_0d0q0 l_0d0q0 vpwr 0 dtinv
xl0d0q1 q_0d0q1 l_0d0q1 vpwr 0 dtinv
xl0d1q0 q_0d1q0 l_0d1q0 vpwr 0 dtinv
xl0d1q1 q_0d1q1 l_0d1q1 vpwr 0 dtinv
xl1d0q0 q_1d0q0 l_1d0q0 vpwr 0 dtinv
xl1d0q1 q_1d0q1 l_1d0q1 vpwr 0 dtinv
xl1d1q0 q_1d1q0 l_1d1q0 vpwr 0 dtinv
xl1d1q1 q_1d1q1 l_1d1q1 vpwr 0 dtinv

* Held states: ms carries the master's value, ss the inverse of Q
.ic v(x0d0q0.ms)=0 v(x0d0q0.msb)={supply} v(x0d0q0.msf)=0
+ v(x0d0q0.ss)={supply} v(x0d0q0.ssb)=0 v(x0d0q0.ssf)={supply}
.ic v(x0d0q1.ms)=0 v(x0d0q1.msb)={supply} v(x0d0q1.msf)=0
+ v(x0d0q1.ss)=0 v(x0d0q1.ssb)={supply} v(x0d0q1.ssf)=0
.ic v(x0d1q0.ms)={supply} v(x0d1q0.msb)=0 v(x0d1q0.msf)={supply}
+ v(x0d1q0.ss)={supply} v(x0d1q0.ssb)=0 v(x0d1q0.ssf)={supply}
.ic v(x0d1q1.ms)={supply} v(x0d1q1.msb)=0 v(x0d1q1.msf)={supply}
+ v(x0d1q1.ss)=0 v(x0d1q1.ssb)={supply} v(x0d1q1.ssf)=0
.ic v(x1d0q0.ms)=0 v(x1d0q0.msb)={supply} v(x1d0q0.msf)=0
+ v(x1d0q0.ss)={supply} v(x1d0q0.ssb)=0 v(x1d0q0.ssf)={supply}
.ic v(x1d0q1.ms)={supply} v(x1d0q1.msb)=0 v(x1d0q1.msf)={supply}
+ v(x1d0q1.ss)=0 v(x1d0q1.ssb)={supply} v(x1d0q1.ssf)=0
.ic v(x1d1q0.ms)=0 v(x1d1q0.msb)={supply} v(x1d1q0.msf)=0
+ v(x1d1q0.ss)={supply} v(x1d1q0.ssb)=0 v(x1d1q0.ssf)={supply}
.ic v(x1d1q1.ms)={supply} v(x1d1q1.msb)=0 v(x1d1q1.msf)={supply}
+ v(x1d1q1.ss)=0 v(x1d1q1.ssb)={supply} v(x1d1q1.ssf)=0

.option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7

.control
tran 100n 100u 99u
let vdd = v(vpwr)[0]
let master_worst = 0
let slave_worst = 0
let q_worst = 0

* Take each node's worst distance from its rail as a share of the supply, state by state
let master = vecmax(abs(v(x0d0q0.ms))) / vdd
let slave = vecmax(vdd - v(x0d0q0.ss)) / vdd
let output = vecmax(abs(v(q_0d0q0))) / vdd
echo "clk0 d0 q0: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2
let master = vecmax(abs(v(x0d0q1.ms))) / vdd
let slave = vecmax(abs(v(x0d0q1.ss))) / vdd
let output = vecmax(vdd - v(q_0d0q1)) / vdd
echo "clk0 d0 q1: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2
let master = vecmax(vdd - v(x0d1q0.ms)) / vdd
let slave = vecmax(vdd - v(x0d1q0.ss)) / vdd
let output = vecmax(abs(v(q_0d1q0))) / vdd
echo "clk0 d1 q0: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2
let master = vecmax(vdd - v(x0d1q1.ms)) / vdd
let slave = vecmax(abs(v(x0d1q1.ss))) / vdd
let output = vecmax(vdd - v(q_0d1q1)) / vdd
echo "clk0 d1 q1: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2
let master = vecmax(abs(v(x1d0q0.ms))) / vdd
let slave = vecmax(vdd - v(x1d0q0.ss)) / vdd
let output = vecmax(abs(v(q_1d0q0))) / vdd
echo "clk1 d0 q0: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2
let master = vecmax(vdd - v(x1d0q1.ms)) / vdd
let slave = vecmax(abs(v(x1d0q1.ss))) / vdd
let output = vecmax(vdd - v(q_1d0q1)) / vdd
echo "clk1 d0 q1: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2
let master = vecmax(abs(v(x1d1q0.ms))) / vdd
let slave = vecmax(vdd - v(x1d1q0.ss)) / vdd
let output = vecmax(abs(v(q_1d1q0))) / vdd
echo "clk1 d1 q0: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2
let master = vecmax(vdd - v(x1d1q1.ms)) / vdd
let slave = vecmax(abs(v(x1d1q1.ss))) / vdd
let output = vecmax(vdd - v(q_1d1q1)) / vdd
echo "clk1 d1 q1: master $&master slave $&slave q $&output"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + output + abs(q_worst - output)) / 2

* Print the worst of each node
let master_pct = master_worst * 100
let slave_pct = slave_worst * 100
let q_pct = q_worst * 100
echo "master_pct = $&master_pct slave_pct = $&slave_pct q_pct = $&q_pct"
.endc
.end
