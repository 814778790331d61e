magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect -2 34 188 36
rect -2 0 0 34
rect 34 0 188 34
rect -2 -2 188 0
<< viali >>
rect 0 0 34 34
<< metal1 >>
rect -12 34 198 46
rect -12 0 0 34
rect 34 0 198 34
rect -12 -12 198 0
<< end >>
