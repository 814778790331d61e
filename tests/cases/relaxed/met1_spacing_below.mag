magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 64 200
rect 95 0 159 200
<< end >>
