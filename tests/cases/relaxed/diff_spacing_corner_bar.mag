magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 68 234 136 434
rect 0 200 136 234
rect 0 0 68 200
<< end >>
