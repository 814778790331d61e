magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect -2 68 112 70
rect -2 34 76 68
rect 110 34 112 68
rect -2 0 0 34
rect 34 0 112 34
rect -2 -2 112 0
<< viali >>
rect 76 34 110 68
rect 0 0 34 34
<< metal1 >>
rect -12 68 122 80
rect -12 34 76 68
rect 110 34 122 68
rect -12 0 0 34
rect 34 0 122 34
rect -12 -12 122 0
<< end >>
