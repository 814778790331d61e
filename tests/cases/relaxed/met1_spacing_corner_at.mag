magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 96 200 160 400
rect 0 0 64 200
<< end >>
