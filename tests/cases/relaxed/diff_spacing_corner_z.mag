magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 88 240 156 440
rect 0 200 156 240
rect 0 0 68 200
<< end >>
