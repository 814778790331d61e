magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 356 356
rect 619 0 975 356
<< end >>
