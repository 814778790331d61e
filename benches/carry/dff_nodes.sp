* dt_dff_1 storage-node levels, both clock phases and both stored values
* corner.sp, written into the run folder by scripts/benches/carry.tcl, loads the kit's models at one
* corner and sets .temp and the supply. islands.sp, written beside it, gives the island model.
* Each flop's D and CLK have a dt_inv_1 of their own, driven
* from a rail, and Q drives one dt_inv_1. Each flop starts in its state from .ic and runs for 100 us,
* of which the last 1 us is read, because an operating point of a closed latch loop may land on
* either state or on its trip point. The flop with plain pass devices runs beside it for comparison.

.include corner.sp
.include islands.sp
.include cells.sp
.option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15 vntol=1e-7

vsupply vpwr 0 {supply}

* CLK low: the master follows D, the slave holds Q, DT pass devices
xd_dt0d0q0 vpwr d_dt0d0q0 vpwr 0 dtinv
xc_dt0d0q0 vpwr clk_dt0d0q0 vpwr 0 dtinv
xdt0d0q0 d_dt0d0q0 clk_dt0d0q0 q_dt0d0q0 qn_dt0d0q0 vpwr 0 dff
xl_dt0d0q0 q_dt0d0q0 l_dt0d0q0 vpwr 0 dtinv
xd_dt0d0q1 vpwr d_dt0d0q1 vpwr 0 dtinv
xc_dt0d0q1 vpwr clk_dt0d0q1 vpwr 0 dtinv
xdt0d0q1 d_dt0d0q1 clk_dt0d0q1 q_dt0d0q1 qn_dt0d0q1 vpwr 0 dff
xl_dt0d0q1 q_dt0d0q1 l_dt0d0q1 vpwr 0 dtinv
xd_dt0d1q0 0 d_dt0d1q0 vpwr 0 dtinv
xc_dt0d1q0 vpwr clk_dt0d1q0 vpwr 0 dtinv
xdt0d1q0 d_dt0d1q0 clk_dt0d1q0 q_dt0d1q0 qn_dt0d1q0 vpwr 0 dff
xl_dt0d1q0 q_dt0d1q0 l_dt0d1q0 vpwr 0 dtinv
xd_dt0d1q1 0 d_dt0d1q1 vpwr 0 dtinv
xc_dt0d1q1 vpwr clk_dt0d1q1 vpwr 0 dtinv
xdt0d1q1 d_dt0d1q1 clk_dt0d1q1 q_dt0d1q1 qn_dt0d1q1 vpwr 0 dff
xl_dt0d1q1 q_dt0d1q1 l_dt0d1q1 vpwr 0 dtinv

* CLK high: the master holds, the slave follows it, DT pass devices
xd_dt1d0q0 vpwr d_dt1d0q0 vpwr 0 dtinv
xc_dt1d0q0 0 clk_dt1d0q0 vpwr 0 dtinv
xdt1d0q0 d_dt1d0q0 clk_dt1d0q0 q_dt1d0q0 qn_dt1d0q0 vpwr 0 dff
xl_dt1d0q0 q_dt1d0q0 l_dt1d0q0 vpwr 0 dtinv
xd_dt1d0q1 vpwr d_dt1d0q1 vpwr 0 dtinv
xc_dt1d0q1 0 clk_dt1d0q1 vpwr 0 dtinv
xdt1d0q1 d_dt1d0q1 clk_dt1d0q1 q_dt1d0q1 qn_dt1d0q1 vpwr 0 dff
xl_dt1d0q1 q_dt1d0q1 l_dt1d0q1 vpwr 0 dtinv
xd_dt1d1q0 0 d_dt1d1q0 vpwr 0 dtinv
xc_dt1d1q0 0 clk_dt1d1q0 vpwr 0 dtinv
xdt1d1q0 d_dt1d1q0 clk_dt1d1q0 q_dt1d1q0 qn_dt1d1q0 vpwr 0 dff
xl_dt1d1q0 q_dt1d1q0 l_dt1d1q0 vpwr 0 dtinv
xd_dt1d1q1 0 d_dt1d1q1 vpwr 0 dtinv
xc_dt1d1q1 0 clk_dt1d1q1 vpwr 0 dtinv
xdt1d1q1 d_dt1d1q1 clk_dt1d1q1 q_dt1d1q1 qn_dt1d1q1 vpwr 0 dff
xl_dt1d1q1 q_dt1d1q1 l_dt1d1q1 vpwr 0 dtinv

* CLK low: the master follows D, the slave holds Q, plain pass devices
xd_plain0d0q0 vpwr d_plain0d0q0 vpwr 0 dtinv
xc_plain0d0q0 vpwr clk_plain0d0q0 vpwr 0 dtinv
xplain0d0q0 d_plain0d0q0 clk_plain0d0q0 q_plain0d0q0 qn_plain0d0q0 vpwr 0 dff_plain
xl_plain0d0q0 q_plain0d0q0 l_plain0d0q0 vpwr 0 dtinv
xd_plain0d0q1 vpwr d_plain0d0q1 vpwr 0 dtinv
xc_plain0d0q1 vpwr clk_plain0d0q1 vpwr 0 dtinv
xplain0d0q1 d_plain0d0q1 clk_plain0d0q1 q_plain0d0q1 qn_plain0d0q1 vpwr 0 dff_plain
xl_plain0d0q1 q_plain0d0q1 l_plain0d0q1 vpwr 0 dtinv
xd_plain0d1q0 0 d_plain0d1q0 vpwr 0 dtinv
xc_plain0d1q0 vpwr clk_plain0d1q0 vpwr 0 dtinv
xplain0d1q0 d_plain0d1q0 clk_plain0d1q0 q_plain0d1q0 qn_plain0d1q0 vpwr 0 dff_plain
xl_plain0d1q0 q_plain0d1q0 l_plain0d1q0 vpwr 0 dtinv
xd_plain0d1q1 0 d_plain0d1q1 vpwr 0 dtinv
xc_plain0d1q1 vpwr clk_plain0d1q1 vpwr 0 dtinv
xplain0d1q1 d_plain0d1q1 clk_plain0d1q1 q_plain0d1q1 qn_plain0d1q1 vpwr 0 dff_plain
xl_plain0d1q1 q_plain0d1q1 l_plain0d1q1 vpwr 0 dtinv

* CLK high: the master holds, the slave follows it, plain pass devices
xd_plain1d0q0 vpwr d_plain1d0q0 vpwr 0 dtinv
xc_plain1d0q0 0 clk_plain1d0q0 vpwr 0 dtinv
xplain1d0q0 d_plain1d0q0 clk_plain1d0q0 q_plain1d0q0 qn_plain1d0q0 vpwr 0 dff_plain
xl_plain1d0q0 q_plain1d0q0 l_plain1d0q0 vpwr 0 dtinv
xd_plain1d0q1 vpwr d_plain1d0q1 vpwr 0 dtinv
xc_plain1d0q1 0 clk_plain1d0q1 vpwr 0 dtinv
xplain1d0q1 d_plain1d0q1 clk_plain1d0q1 q_plain1d0q1 qn_plain1d0q1 vpwr 0 dff_plain
xl_plain1d0q1 q_plain1d0q1 l_plain1d0q1 vpwr 0 dtinv
xd_plain1d1q0 0 d_plain1d1q0 vpwr 0 dtinv
xc_plain1d1q0 0 clk_plain1d1q0 vpwr 0 dtinv
xplain1d1q0 d_plain1d1q0 clk_plain1d1q0 q_plain1d1q0 qn_plain1d1q0 vpwr 0 dff_plain
xl_plain1d1q0 q_plain1d1q0 l_plain1d1q0 vpwr 0 dtinv
xd_plain1d1q1 0 d_plain1d1q1 vpwr 0 dtinv
xc_plain1d1q1 0 clk_plain1d1q1 vpwr 0 dtinv
xplain1d1q1 d_plain1d1q1 clk_plain1d1q1 q_plain1d1q1 qn_plain1d1q1 vpwr 0 dff_plain
xl_plain1d1q1 q_plain1d1q1 l_plain1d1q1 vpwr 0 dtinv

* Held states, named by CLK, D and Q: ms carries the master's value, ss the inverse of Q
.ic v(xdt0d0q0.ms)=0 v(xdt0d0q0.msb)={supply} v(xdt0d0q0.msf)=0
+ v(xdt0d0q0.ss)={supply} v(xdt0d0q0.ssb)=0 v(xdt0d0q0.ssf)={supply}
.ic v(xdt0d0q1.ms)=0 v(xdt0d0q1.msb)={supply} v(xdt0d0q1.msf)=0
+ v(xdt0d0q1.ss)=0 v(xdt0d0q1.ssb)={supply} v(xdt0d0q1.ssf)=0
.ic v(xdt0d1q0.ms)={supply} v(xdt0d1q0.msb)=0 v(xdt0d1q0.msf)={supply}
+ v(xdt0d1q0.ss)={supply} v(xdt0d1q0.ssb)=0 v(xdt0d1q0.ssf)={supply}
.ic v(xdt0d1q1.ms)={supply} v(xdt0d1q1.msb)=0 v(xdt0d1q1.msf)={supply}
+ v(xdt0d1q1.ss)=0 v(xdt0d1q1.ssb)={supply} v(xdt0d1q1.ssf)=0
.ic v(xdt1d0q0.ms)=0 v(xdt1d0q0.msb)={supply} v(xdt1d0q0.msf)=0
+ v(xdt1d0q0.ss)={supply} v(xdt1d0q0.ssb)=0 v(xdt1d0q0.ssf)={supply}
.ic v(xdt1d0q1.ms)={supply} v(xdt1d0q1.msb)=0 v(xdt1d0q1.msf)={supply}
+ v(xdt1d0q1.ss)=0 v(xdt1d0q1.ssb)={supply} v(xdt1d0q1.ssf)=0
.ic v(xdt1d1q0.ms)=0 v(xdt1d1q0.msb)={supply} v(xdt1d1q0.msf)=0
+ v(xdt1d1q0.ss)={supply} v(xdt1d1q0.ssb)=0 v(xdt1d1q0.ssf)={supply}
.ic v(xdt1d1q1.ms)={supply} v(xdt1d1q1.msb)=0 v(xdt1d1q1.msf)={supply}
+ v(xdt1d1q1.ss)=0 v(xdt1d1q1.ssb)={supply} v(xdt1d1q1.ssf)=0
.ic v(xplain0d0q0.ms)=0 v(xplain0d0q0.msb)={supply} v(xplain0d0q0.msf)=0
+ v(xplain0d0q0.ss)={supply} v(xplain0d0q0.ssb)=0 v(xplain0d0q0.ssf)={supply}
.ic v(xplain0d0q1.ms)=0 v(xplain0d0q1.msb)={supply} v(xplain0d0q1.msf)=0
+ v(xplain0d0q1.ss)=0 v(xplain0d0q1.ssb)={supply} v(xplain0d0q1.ssf)=0
.ic v(xplain0d1q0.ms)={supply} v(xplain0d1q0.msb)=0 v(xplain0d1q0.msf)={supply}
+ v(xplain0d1q0.ss)={supply} v(xplain0d1q0.ssb)=0 v(xplain0d1q0.ssf)={supply}
.ic v(xplain0d1q1.ms)={supply} v(xplain0d1q1.msb)=0 v(xplain0d1q1.msf)={supply}
+ v(xplain0d1q1.ss)=0 v(xplain0d1q1.ssb)={supply} v(xplain0d1q1.ssf)=0
.ic v(xplain1d0q0.ms)=0 v(xplain1d0q0.msb)={supply} v(xplain1d0q0.msf)=0
+ v(xplain1d0q0.ss)={supply} v(xplain1d0q0.ssb)=0 v(xplain1d0q0.ssf)={supply}
.ic v(xplain1d0q1.ms)={supply} v(xplain1d0q1.msb)=0 v(xplain1d0q1.msf)={supply}
+ v(xplain1d0q1.ss)=0 v(xplain1d0q1.ssb)={supply} v(xplain1d0q1.ssf)=0
.ic v(xplain1d1q0.ms)=0 v(xplain1d1q0.msb)={supply} v(xplain1d1q0.msf)=0
+ v(xplain1d1q0.ss)={supply} v(xplain1d1q0.ssb)=0 v(xplain1d1q0.ssf)={supply}
.ic v(xplain1d1q1.ms)={supply} v(xplain1d1q1.msb)=0 v(xplain1d1q1.msf)={supply}
+ v(xplain1d1q1.ss)=0 v(xplain1d1q1.ssb)={supply} v(xplain1d1q1.ssf)=0

.control
tran 100n 100u 99u
let vdd = v(vpwr)[0]

* Take the worst distance of each node from its rail, DT pass devices
let master_worst = 0
let slave_worst = 0
let q_worst = 0
let clock_worst = 0
let master = vecmax(abs(v(xdt0d0q0.ms))) / vdd
let slave = vecmax(vdd - v(xdt0d0q0.ss)) / vdd
let q = vecmax(abs(v(q_dt0d0q0))) / vdd
let clock_low = vecmax(abs(v(xdt0d0q0.ck))) / vdd
let clock_high = vecmax(vdd - v(xdt0d0q0.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk0 d0 q0: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2
let master = vecmax(abs(v(xdt0d0q1.ms))) / vdd
let slave = vecmax(abs(v(xdt0d0q1.ss))) / vdd
let q = vecmax(vdd - v(q_dt0d0q1)) / vdd
let clock_low = vecmax(abs(v(xdt0d0q1.ck))) / vdd
let clock_high = vecmax(vdd - v(xdt0d0q1.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk0 d0 q1: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2
let master = vecmax(vdd - v(xdt0d1q0.ms)) / vdd
let slave = vecmax(vdd - v(xdt0d1q0.ss)) / vdd
let q = vecmax(abs(v(q_dt0d1q0))) / vdd
let clock_low = vecmax(abs(v(xdt0d1q0.ck))) / vdd
let clock_high = vecmax(vdd - v(xdt0d1q0.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk0 d1 q0: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2
let master = vecmax(vdd - v(xdt0d1q1.ms)) / vdd
let slave = vecmax(abs(v(xdt0d1q1.ss))) / vdd
let q = vecmax(vdd - v(q_dt0d1q1)) / vdd
let clock_low = vecmax(abs(v(xdt0d1q1.ck))) / vdd
let clock_high = vecmax(vdd - v(xdt0d1q1.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk0 d1 q1: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2
let master = vecmax(abs(v(xdt1d0q0.ms))) / vdd
let slave = vecmax(vdd - v(xdt1d0q0.ss)) / vdd
let q = vecmax(abs(v(q_dt1d0q0))) / vdd
let clock_low = vecmax(vdd - v(xdt1d0q0.ck)) / vdd
let clock_high = vecmax(abs(v(xdt1d0q0.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk1 d0 q0: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2
let master = vecmax(vdd - v(xdt1d0q1.ms)) / vdd
let slave = vecmax(abs(v(xdt1d0q1.ss))) / vdd
let q = vecmax(vdd - v(q_dt1d0q1)) / vdd
let clock_low = vecmax(vdd - v(xdt1d0q1.ck)) / vdd
let clock_high = vecmax(abs(v(xdt1d0q1.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk1 d0 q1: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2
let master = vecmax(abs(v(xdt1d1q0.ms))) / vdd
let slave = vecmax(vdd - v(xdt1d1q0.ss)) / vdd
let q = vecmax(abs(v(q_dt1d1q0))) / vdd
let clock_low = vecmax(vdd - v(xdt1d1q0.ck)) / vdd
let clock_high = vecmax(abs(v(xdt1d1q0.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk1 d1 q0: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2
let master = vecmax(vdd - v(xdt1d1q1.ms)) / vdd
let slave = vecmax(abs(v(xdt1d1q1.ss))) / vdd
let q = vecmax(vdd - v(q_dt1d1q1)) / vdd
let clock_low = vecmax(vdd - v(xdt1d1q1.ck)) / vdd
let clock_high = vecmax(abs(v(xdt1d1q1.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "clk1 d1 q1: master $&master slave $&slave q $&q clocks $&clock"
let master_worst = (master_worst + master + abs(master_worst - master)) / 2
let slave_worst = (slave_worst + slave + abs(slave_worst - slave)) / 2
let q_worst = (q_worst + q + abs(q_worst - q)) / 2
let clock_worst = (clock_worst + clock + abs(clock_worst - clock)) / 2

* Take the worst distance of each node from its rail, plain pass devices
let plain_master_worst = 0
let plain_slave_worst = 0
let plain_q_worst = 0
let plain_clock_worst = 0
let master = vecmax(abs(v(xplain0d0q0.ms))) / vdd
let slave = vecmax(vdd - v(xplain0d0q0.ss)) / vdd
let q = vecmax(abs(v(q_plain0d0q0))) / vdd
let clock_low = vecmax(abs(v(xplain0d0q0.ck))) / vdd
let clock_high = vecmax(vdd - v(xplain0d0q0.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk0 d0 q0: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2
let master = vecmax(abs(v(xplain0d0q1.ms))) / vdd
let slave = vecmax(abs(v(xplain0d0q1.ss))) / vdd
let q = vecmax(vdd - v(q_plain0d0q1)) / vdd
let clock_low = vecmax(abs(v(xplain0d0q1.ck))) / vdd
let clock_high = vecmax(vdd - v(xplain0d0q1.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk0 d0 q1: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2
let master = vecmax(vdd - v(xplain0d1q0.ms)) / vdd
let slave = vecmax(vdd - v(xplain0d1q0.ss)) / vdd
let q = vecmax(abs(v(q_plain0d1q0))) / vdd
let clock_low = vecmax(abs(v(xplain0d1q0.ck))) / vdd
let clock_high = vecmax(vdd - v(xplain0d1q0.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk0 d1 q0: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2
let master = vecmax(vdd - v(xplain0d1q1.ms)) / vdd
let slave = vecmax(abs(v(xplain0d1q1.ss))) / vdd
let q = vecmax(vdd - v(q_plain0d1q1)) / vdd
let clock_low = vecmax(abs(v(xplain0d1q1.ck))) / vdd
let clock_high = vecmax(vdd - v(xplain0d1q1.ckb)) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk0 d1 q1: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2
let master = vecmax(abs(v(xplain1d0q0.ms))) / vdd
let slave = vecmax(vdd - v(xplain1d0q0.ss)) / vdd
let q = vecmax(abs(v(q_plain1d0q0))) / vdd
let clock_low = vecmax(vdd - v(xplain1d0q0.ck)) / vdd
let clock_high = vecmax(abs(v(xplain1d0q0.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk1 d0 q0: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2
let master = vecmax(vdd - v(xplain1d0q1.ms)) / vdd
let slave = vecmax(abs(v(xplain1d0q1.ss))) / vdd
let q = vecmax(vdd - v(q_plain1d0q1)) / vdd
let clock_low = vecmax(vdd - v(xplain1d0q1.ck)) / vdd
let clock_high = vecmax(abs(v(xplain1d0q1.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk1 d0 q1: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2
let master = vecmax(abs(v(xplain1d1q0.ms))) / vdd
let slave = vecmax(vdd - v(xplain1d1q0.ss)) / vdd
let q = vecmax(abs(v(q_plain1d1q0))) / vdd
let clock_low = vecmax(vdd - v(xplain1d1q0.ck)) / vdd
let clock_high = vecmax(abs(v(xplain1d1q0.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk1 d1 q0: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2
let master = vecmax(vdd - v(xplain1d1q1.ms)) / vdd
let slave = vecmax(abs(v(xplain1d1q1.ss))) / vdd
let q = vecmax(vdd - v(q_plain1d1q1)) / vdd
let clock_low = vecmax(vdd - v(xplain1d1q1.ck)) / vdd
let clock_high = vecmax(abs(v(xplain1d1q1.ckb))) / vdd
let clock = (clock_low + clock_high + abs(clock_low - clock_high)) / 2
echo "plain_clk1 d1 q1: master $&master slave $&slave q $&q clocks $&clock"
let plain_master_worst = (plain_master_worst + master + abs(plain_master_worst - master)) / 2
let plain_slave_worst = (plain_slave_worst + slave + abs(plain_slave_worst - slave)) / 2
let plain_q_worst = (plain_q_worst + q + abs(plain_q_worst - q)) / 2
let plain_clock_worst = (plain_clock_worst + clock + abs(plain_clock_worst - clock)) / 2

* Print the worst of each node as a share of the supply
let master_pct = master_worst * 100
let slave_pct = slave_worst * 100
let q_pct = q_worst * 100
let clock_pct = clock_worst * 100
let plain_master_pct = plain_master_worst * 100
let plain_slave_pct = plain_slave_worst * 100
echo "master_pct = $&master_pct slave_pct = $&slave_pct q_pct = $&q_pct clock_pct = $&clock_pct plain_master_pct = $&plain_master_pct plain_slave_pct = $&plain_slave_pct"
.endc
.end
