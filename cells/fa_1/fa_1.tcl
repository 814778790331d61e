# fa_1 drawing script

source [file join [file dirname [info script]] .. .. layout bands.tcl]
source [file join [file dirname [info script]] .. .. layout transmission.tcl]
source [file join [file dirname [info script]] .. .. layout flop.tcl]
source [file join [file dirname [info script]] .. .. layout adder.tcl]

set cell fa_1

# Device widths in um, nfet then pfet
set small  {0.42 0.64}
set large  {0.64 1.0}
set pass   {0.64 0.84}

# Height of the li1 links between neighbouring columns
set link {5.80 6.00}

lassign $small small_n small_p
lassign $large large_n large_p
lassign $pass pass_n pass_p

# Inverter A to an
set a [flop::column [flop::first_tie] [list [list $small_n]] [list [list $small_p]] {0} bars]

# B: first XOR's A nfet and an pfet onto m1, then inverter to bn
set b [flop::column [flop::next_tie $a] \
    [list [list $pass_n] [list $small_n]] [list [list $pass_p] [list $small_p]] {2} bars]

# bn: first XOR's an nfet and A pfet onto m1
set bn [flop::column [flop::next_tie $b] [list [list $pass_n]] [list [list $pass_p]] {} bars]

# Inverter m1 to p
set m1 [flop::column [flop::next_tie $bn] [list [list $large_n]] [list [list $large_p]] {0} bars]

# p: multiplexer's CIN nfet and A pfet onto m2, sum XOR's CIN nfet and cn pfet onto m3, then
# inverter to pb
set p [flop::column [flop::next_tie $m1] \
    [list [list $pass_n] [list $pass_n] [list $small_n]] \
    [list [list $pass_p] [list $pass_p] [list $small_p]] {4} bars]

# pb: multiplexer's A nfet and CIN pfet onto m2, sum XOR's cn nfet and CIN pfet onto m3
set pb [flop::column [flop::next_tie $p] \
    [list [list $pass_n] [list $pass_n]] [list [list $pass_p] [list $pass_p]] {} bars]

# Inverters CIN to cn, m2 to c1, c1 to COUT and m3 to SUM
set cin [flop::column [flop::next_tie $pb] [list [list $small_n]] [list [list $small_p]] {0} bars]
set m2 [flop::column [flop::next_tie $cin] [list [list $small_n]] [list [list $small_p]] {0} bars]
set c1 [flop::column [flop::next_tie $m2] [list [list $large_n]] [list [list $large_p]] {0} bars]
set m3 [flop::column [flop::next_tie $c1] [list [list $large_n]] [list [list $large_p]] {0} bars]

# Paint the deep nwell band before the holes, because nwell painted over them later turns their
# ndiff into pdiff.
set width [flop::cell_width $m3]
start_cell $cell
draw_rails $width
draw_dnwell_band $width

# Columns and the strips that cross the channel
foreach column [list $a $b $bn $m1 $p $pb $cin $m2 $c1 $m3] {
    flop::draw_column $column
}
foreach {column k} [list $a 1 $b 1 $b 3 $bn 1 $m1 1 $p 0 $p 3 $p 5 $pb 1 $pb 2 $cin 1 $m2 1 $c1 1 $m3 1] {
    flop::output $column $k
}

# Ring tie to VPWR and substrate tie to VGND, left of inverter A. The ring tie sits 0.05 um further
# left than in dt_dff_1, because the contacts of A's gate bar beside it need 0.19 um from its tap.
draw_ring_tie 1.00
draw_substrate_tie

# Outputs and m1 to the gates of the next column
flop::run [flop::at $b 3] [dict get $bn tie] {*}$link
flop::run [flop::at $bn 1] [dict get $m1 tie] {*}$link
flop::run [flop::at $m1 1] [dict get $p tie] {*}$link
flop::run [flop::at $p 5] [dict get $pb tie] {*}$link
flop::run [flop::at $m2 1] [dict get $c1 tie] {*}$link

# Channel levels. Where a hole's contact and an island's contact share a column, the hole's net
# takes a track at least three levels below the island's, so that their strips keep apart.
set level_cn_low  0
set level_a_low   1
set level_an_low  3
set level_m3      3
set level_cin     5
set level_m1      5
set level_an_high 7
set level_m2      7
set level_a_high  9
set level_cn_high 9

# A
adder::track $level_a_low [list [list at [dict get $a tie]] [list hole $b 0] [list hole $pb 0]]
adder::track $level_a_high [list [list at [dict get $a tie]] [list island $bn 0] [list island $p 1]]

# an
adder::track $level_an_low [list [list at [flop::at $a 1]] [list hole $bn 0]]
adder::track $level_an_high [list [list at [flop::at $a 1]] [list island $b 0]]

# m1
adder::track $level_m1 [list [list at [flop::at $b 1]] [list at [flop::at $bn 1]]]

# CIN
adder::track $level_cin [list [list hole $p 1] [list hole $p 2] [list island $pb 0] [list island $pb 3] \
    [list at [dict get $cin tie]]]

# cn
adder::track $level_cn_low [list [list hole $pb 3] [list at [flop::at $cin 1]]]
adder::track $level_cn_high [list [list island $p 2] [list at [flop::at $cin 1]]]

# m2 and m3
adder::track $level_m2 [list [list at [flop::at $p 0]] [list at [flop::at $pb 1]] [list at [dict get $m2 tie]]]
adder::track $level_m3 [list [list at [flop::at $p 3]] [list at [flop::at $pb 2]] [list at [dict get $m3 tie]]]

# Ports
set pins [list A [dict get $a tie] input B [dict get $b tie] input CIN [dict get $cin tie] input \
    COUT [flop::at $c1 1] output SUM [flop::at $m3 1] output]
set index 0
foreach {name x class} $pins {
    port_label $name locali [expr {$x - $flop::strip}] 4.00 [expr {$x + $flop::strip}] 4.40 [incr index] signal $class
}
rail_ports $width [incr index]

finish_cell $cell $width
