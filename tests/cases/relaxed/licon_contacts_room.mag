magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -12 34 190 46
rect -12 0 0 34
rect 34 0 190 34
rect -12 -12 190 0
<< ndiffc >>
rect 0 0 34 34
<< locali >>
rect -16 34 194 50
rect -16 0 0 34
rect 34 0 194 34
rect -16 -16 194 0
<< end >>
