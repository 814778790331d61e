magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -64 231 0 431
rect 0 0 64 200
<< end >>
