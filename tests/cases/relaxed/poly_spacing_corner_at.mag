magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 114 200 182 400
rect 0 0 68 200
<< end >>
