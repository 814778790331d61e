magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -12 68 118 80
rect -12 34 72 68
rect 106 34 118 68
rect -12 0 0 34
rect 34 0 118 34
rect -12 -12 118 0
<< ndiffc >>
rect 72 34 106 68
rect 0 0 34 34
<< locali >>
rect -16 68 122 84
rect -16 34 72 68
rect 106 34 122 68
rect -16 0 0 34
rect 34 0 122 34
rect -16 -16 122 0
<< end >>
