magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -12 34 117 46
rect -12 0 0 34
rect 34 0 71 34
rect 105 0 117 34
rect -12 -12 117 0
<< ndiffc >>
rect 0 0 34 34
rect 71 0 105 34
<< locali >>
rect -16 34 121 50
rect -16 0 0 34
rect 34 0 71 34
rect 105 0 121 34
rect -16 -16 121 0
<< end >>
