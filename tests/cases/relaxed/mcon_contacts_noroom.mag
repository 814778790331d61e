magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect -2 34 36 36
rect -2 0 0 34
rect 34 0 36 34
rect -2 -2 36 0
<< viali >>
rect 0 0 34 34
<< metal1 >>
rect -12 34 46 46
rect -12 0 0 34
rect 34 0 46 34
rect -12 -12 46 0
<< end >>
