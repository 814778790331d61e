magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect -2 34 112 36
rect -2 0 0 34
rect 34 0 76 34
rect 110 0 112 34
rect -2 -2 112 0
<< viali >>
rect 0 0 34 34
rect 76 0 110 34
<< metal1 >>
rect -12 34 122 46
rect -12 0 0 34
rect 34 0 76 34
rect 110 0 122 34
rect -12 -12 122 0
<< end >>
