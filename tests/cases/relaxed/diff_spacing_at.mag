magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 68 200
rect 126 0 194 200
<< end >>
