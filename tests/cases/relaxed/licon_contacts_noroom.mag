magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -12 34 46 46
rect -12 0 0 34
rect 34 0 46 34
rect -12 -12 46 0
<< ndiffc >>
rect 0 0 34 34
<< locali >>
rect -16 34 50 50
rect -16 0 0 34
rect 34 0 50 34
rect -16 -16 50 0
<< end >>
