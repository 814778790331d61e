# rs_fill_1 drawing script
# Writes cells/rs_fill_1/rs_fill_1.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

set cell  rs_fill_1
set width 0.46

drc off
load $cell -silent
select top cell
erase *

# Rails and the deep nwell band, carried to both side edges
draw_rails $width
draw_dnwell_band $width

# Ports
rail_ports $width 1

fix_outline $width
select top cell
save [file join [file dirname [info script]] $cell.mag]
puts "wrote $cell.mag"
quit -noprompt
