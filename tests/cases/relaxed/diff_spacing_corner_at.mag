magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 126 200 194 400
rect 0 0 68 200
<< end >>
