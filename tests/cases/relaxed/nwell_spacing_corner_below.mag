magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 619 356 975 712
rect 0 0 356 356
<< end >>
