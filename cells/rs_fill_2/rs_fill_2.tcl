# rs_fill_2 drawing script
# Writes cells/rs_fill_2/rs_fill_2.mag; run with make layout.

source [file join [file dirname [info script]] .. .. layout bands.tcl]

draw_fill rs_fill_2 2
