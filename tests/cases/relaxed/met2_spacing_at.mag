magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 64 200
rect 96 0 160 200
<< end >>
