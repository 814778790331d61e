# Model header of one corner

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {$argc < 1 || $argc > 2} { fail "usage: tclsh scripts/model_header.tcl CORNER ?LIMITS?" }
puts [model_header {*}$argv]
