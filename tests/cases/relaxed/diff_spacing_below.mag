magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 68 200
rect 125 0 193 200
<< end >>
