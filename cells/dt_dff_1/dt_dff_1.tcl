# dt_dff_1 drawing script
# Writes cells/dt_dff_1/dt_dff_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]
source [file join [file dirname [info script]] .. .. layout transmission.tcl]
source [file join [file dirname [info script]] .. .. layout flop.tcl]

set cell dt_dff_1

# Device widths in um, nfet then pfet
set clock   {0.64 1.0}
set pass    {0.84 0.84}
set keeper  {0.84 0.84}
set forward {0.84 1.26}
set back    {0.64 1.0}
set output  {0.64 1.0}

# Channel levels of the poly tracks. Tracks that run side by side stay two levels apart, because
# each contact pad blocks the levels beside it.
set level_msb_low  0
set level_msf      2
set level_ssf      4
set level_ck       6
set level_msb_high 8
set level_ss       8

# Height of the li1 links between neighbouring columns
set link {5.80 6.00}

lassign $clock clock_n clock_p
lassign $pass pass_n pass_p
lassign $keeper keeper_n keeper_p
lassign $forward forward_n forward_p
lassign $back back_n back_p
lassign $output output_n output_p

# Clock inverter CLK to ckb
set clk [flop::column [flop::first_tie] [list [list $clock_n]] [list [list $clock_p]] {0} through]

# ckb: inverter to ck, master input pass and slave keeper below, master keeper and slave pass above
set ckb [flop::column [flop::next_tie $clk] \
    [list [list $clock_n] [list $pass_n] [list $keeper_n]] \
    [list [list $clock_p] [list $keeper_p] [list $pass_p]] {0} bars]

# ck: master keeper and slave pass below, master input pass and slave keeper above
set ck [flop::column [flop::next_tie $ckb] \
    [list [list $keeper_n] [list $pass_n]] [list [list $pass_p] [list $keeper_p]] {} bars]

# Master forward inverter ms to msb and back inverter msb to msf
set ms [flop::column [flop::next_tie $ck] [list [list $forward_n]] [list [list $forward_p]] {0} bars]
set msb [flop::column [flop::next_tie $ms] [list [list $back_n]] [list [list $back_p]] {0} bars]

# Slave output and forward inverters from ss on a shared source, and back inverter ssb to ssf
set ss [flop::column [flop::next_tie $msb] \
    [list [list $output_n $forward_n]] [list [list $output_p $forward_p]] {1} bars]
set ssb [flop::column [flop::next_tie $ss] [list [list $back_n]] [list [list $back_p]] {0} bars]

# Paint the deep nwell band before the holes, because nwell painted over them later turns their
# ndiff into pdiff.
set width [flop::cell_width $ssb]
start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Columns and inverter outputs
foreach column [list $clk $ckb $ck $ms $msb $ss $ssb] {
    flop::draw_column $column
}
foreach {column k} [list $clk 1 $ckb 1 $ms 1 $msb 1 $ss 0 $ss 2 $ssb 1] {
    flop::output $column $k
}

# Ring tie to VPWR and substrate tie to VGND, left of the clock inverter
draw_ring_tie 1.05
draw_substrate_tie

# Walls of the pass columns, joined above and below
set x_ck       [flop::at $ckb 1]
set x_ms_left  [flop::at $ckb 2]
set x_ss_left  [flop::at $ckb 5]
set x_ms_right [flop::at $ck 1]
set x_ss_right [flop::at $ck 3]

# Split columns, named by the net below and the net above
set x_d_msf   [flop::at $ckb 3]
set x_ssf_msb [flop::at $ckb 4]
set x_msf_d   [flop::at $ck 0]
set x_msb_ssf [flop::at $ck 2]

# Free columns between the ckb and ck columns, one for D and one for the dogleg of msb
set gap_left  [expr {$x_ss_left + 2 * $flop::strip + $flop::li_space}]
set gap_right [expr {[dict get $ck tie] - 2 * $flop::strip - $flop::li_space}]
set x_d      [grid [expr {$gap_left + ($gap_right - $gap_left) / 3.0}]]
set x_dogleg [grid [expr {$gap_right - ($gap_right - $gap_left) / 3.0}]]

# Li1 runs under the holes and over the islands
set hole_floor [lindex [flop::hole_li $ckb 3] 0]
set run_height [expr {2 * $flop::strip}]
set d_below  [list [expr {$hole_floor - $flop::li_space - $run_height}] [expr {$hole_floor - $flop::li_space}]]
set ms_below [list [expr {[lindex $d_below 0] - $flop::li_space - $run_height}] [expr {[lindex $d_below 0] - $flop::li_space}]]
set island_roof [lindex [dict get $ck tie_li] 1]
foreach span [concat [lrange [dict get $ckb island_li] 2 end] [dict get $ck island_li]] {
    set island_roof [expr {max($island_roof, [lindex $span 1])}]
}
set d_above  [list [expr {$island_roof + $flop::li_space}] [expr {$island_roof + $flop::li_space + $run_height}]]
set ss_above [list [expr {[lindex $d_above 1] + $flop::li_space}] [expr {[lindex $d_above 1] + $flop::li_space + $run_height}]]

# ckb
flop::run [flop::at $clk 1] [dict get $ckb tie] {*}$link

# ck
flop::pad $x_ck $level_ck
flop::pad [dict get $ck tie] $level_ck
flop::track $level_ck $x_ck [dict get $ck tie]

# ms, under the holes to the forward inverter's tie strip
flop::strip $x_ms_left [lindex $ms_below 0] [lindex [flop::island_li $ckb 2] 1]
flop::strip $x_ms_right [lindex $ms_below 0] [lindex [flop::island_li $ck 1] 1]
flop::strip [dict get $ms tie] [lindex $ms_below 0] [lindex [dict get $ms tie_li] 0]
flop::run $x_ms_left [dict get $ms tie] {*}$ms_below

# D, under the holes to its strip and over the islands to the pass pfet
flop::strip $x_d_msf [lindex $d_below 0] [lindex [flop::hole_li $ckb 3] 1]
flop::run $x_d_msf $x_d {*}$d_below
flop::strip $x_d [lindex $d_below 0] [lindex $d_above 1]
flop::strip $x_msf_d [lindex [flop::island_li $ck 0] 0] [lindex $d_above 1]
flop::run $x_d $x_msf_d {*}$d_above

# ss, over the islands and on a track to the slave's tie strip
flop::strip $x_ss_left [lindex [flop::hole_li $ckb 5] 0] [lindex $ss_above 1]
flop::strip $x_ss_right [lindex [flop::hole_li $ck 3] 0] [lindex $ss_above 1]
flop::run $x_ss_left $x_ss_right {*}$ss_above
flop::pad $x_ss_right $level_ss
flop::pad [dict get $ss tie] $level_ss
flop::track $level_ss $x_ss_right [dict get $ss tie]

# msf, from the keeper pfet above and the keeper nfet below to the back inverter's output
flop::strip $x_d_msf [expr {[flop::level $level_msf] - $flop::pad_below}] [lindex [flop::island_li $ckb 3] 1]
flop::strip $x_msf_d [lindex [flop::hole_li $ck 0] 0] [expr {[flop::level $level_msf] + $flop::pad_above}]
flop::pad $x_d_msf $level_msf
flop::pad $x_msf_d $level_msf
flop::pad [flop::at $msb 1] $level_msf
flop::track $level_msf $x_d_msf [flop::at $msb 1]

# ssf, from the keeper nfet below and the keeper pfet above to the back inverter's output
flop::strip $x_ssf_msb [lindex [flop::hole_li $ckb 4] 0] [expr {[flop::level $level_ssf] + $flop::pad_above}]
flop::strip $x_msb_ssf [expr {[flop::level $level_ssf] - $flop::pad_below}] [lindex [flop::island_li $ck 2] 1]
flop::pad $x_ssf_msb $level_ssf
flop::pad $x_msb_ssf $level_ssf
flop::pad [flop::at $ssb 1] $level_ssf
flop::track $level_ssf $x_ssf_msb [flop::at $ssb 1]

# msb, from the pass pfet above over ssf, down the dogleg under it to the pass nfet below, the
# forward inverter's output and the back inverter's tie strip
flop::strip $x_ssf_msb [expr {[flop::level $level_msb_high] - $flop::pad_below}] [lindex [flop::island_li $ckb 4] 1]
flop::pad $x_ssf_msb $level_msb_high
flop::pad $x_dogleg $level_msb_high
flop::track $level_msb_high $x_ssf_msb $x_dogleg
flop::strip $x_dogleg [expr {[flop::level $level_msb_low] - $flop::pad_below}] [expr {[flop::level $level_msb_high] + $flop::pad_above}]
flop::strip $x_msb_ssf [lindex [flop::hole_li $ck 2] 0] [expr {[flop::level $level_msb_low] + $flop::pad_above}]
flop::pad $x_dogleg $level_msb_low
flop::pad $x_msb_ssf $level_msb_low
flop::pad [flop::at $ms 1] $level_msb_low
flop::track $level_msb_low $x_dogleg [flop::at $ms 1]
flop::run [flop::at $ms 1] [dict get $msb tie] {*}$link

# ssb
flop::run [flop::at $ss 2] [dict get $ssb tie] {*}$link

# Ports
set x_clk [dict get $clk tie]
set x_q [flop::at $ss 0]
port_label CLK locali [expr {$x_clk - $flop::strip}] 4.00 [expr {$x_clk + $flop::strip}] 4.40 1 signal input
port_label D locali [expr {$x_d - $flop::strip}] 4.00 [expr {$x_d + $flop::strip}] 4.40 2 signal input
port_label Q locali [expr {$x_q - $flop::strip}] 4.00 [expr {$x_q + $flop::strip}] 4.40 3 signal output
rail_ports $width 4

finish_cell $cell $width
