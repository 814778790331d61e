magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 68 200
rect 114 0 182 200
<< end >>
