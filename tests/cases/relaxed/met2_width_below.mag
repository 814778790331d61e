magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 0 0 31 200
<< end >>
