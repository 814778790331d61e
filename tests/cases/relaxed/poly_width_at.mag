magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 34 200
<< end >>
