magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 95 200 159 400
rect 0 0 64 200
<< end >>
