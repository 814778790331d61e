magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -12 34 118 46
rect -12 0 0 34
rect 34 0 72 34
rect 106 0 118 34
rect -12 -12 118 0
<< ndiffc >>
rect 0 0 34 34
rect 72 0 106 34
<< locali >>
rect -16 34 122 50
rect -16 0 0 34
rect 34 0 72 34
rect 106 0 122 34
rect -16 -16 122 0
<< end >>
