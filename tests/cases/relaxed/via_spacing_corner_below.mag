magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -17 71 114 77
rect -17 41 56 71
rect 108 19 114 71
rect -17 -11 -11 41
rect 41 19 56 41
rect 41 -11 114 19
rect -17 -17 114 -11
<< via1 >>
rect 56 19 108 71
rect -11 -11 41 41
<< metal2 >>
rect -17 71 114 77
rect -17 41 56 71
rect 108 19 114 71
rect -17 -11 -11 41
rect 41 19 56 41
rect 41 -11 114 19
rect -17 -17 114 -11
<< end >>
