magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 356 356
rect 620 0 976 356
<< end >>
