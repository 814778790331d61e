magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 113 200 181 400
rect 0 0 68 200
<< end >>
