magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 68 200
rect 113 0 181 200
<< end >>
