# rs_fill_4 drawing script
# Writes cells/rs_fill_4/rs_fill_4.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

draw_fill rs_fill_4 4
