magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 125 200 193 400
rect 0 0 68 200
<< end >>
