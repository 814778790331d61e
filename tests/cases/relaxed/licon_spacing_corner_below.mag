magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -12 68 117 80
rect -12 34 71 68
rect 105 34 117 68
rect -12 0 0 34
rect 34 0 117 34
rect -12 -12 117 0
<< ndiffc >>
rect 71 34 105 68
rect 0 0 34 34
<< locali >>
rect -16 68 121 84
rect -16 34 71 68
rect 105 34 121 68
rect -16 0 0 34
rect 34 0 121 34
rect -16 -16 121 0
<< end >>
