magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect -2 68 111 70
rect -2 34 75 68
rect 109 34 111 68
rect -2 0 0 34
rect 34 0 111 34
rect -2 -2 111 0
<< viali >>
rect 75 34 109 68
rect 0 0 34 34
<< metal1 >>
rect -12 68 121 80
rect -12 34 75 68
rect 109 34 121 68
rect -12 0 0 34
rect 34 0 121 34
rect -12 -12 121 0
<< end >>
