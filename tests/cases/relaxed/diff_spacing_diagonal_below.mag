magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 109 240 177 440
rect 0 0 68 200
<< end >>
