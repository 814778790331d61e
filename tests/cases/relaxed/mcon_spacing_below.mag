magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect -2 34 111 36
rect -2 0 0 34
rect 34 0 75 34
rect 109 0 111 34
rect -2 -2 111 0
<< viali >>
rect 0 0 34 34
rect 75 0 109 34
<< metal1 >>
rect -12 34 121 46
rect -12 0 0 34
rect 34 0 75 34
rect 109 0 121 34
rect -12 -12 121 0
<< end >>
