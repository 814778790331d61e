magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -17 71 115 77
rect -17 41 57 71
rect 109 19 115 71
rect -17 -11 -11 41
rect 41 19 57 41
rect 41 -11 115 19
rect -17 -17 115 -11
<< via1 >>
rect 57 19 109 71
rect -11 -11 41 41
<< metal2 >>
rect -17 71 115 77
rect -17 41 57 71
rect 109 19 115 71
rect -17 -11 -11 41
rect 41 19 57 41
rect 41 -11 115 19
rect -17 -17 115 -11
<< end >>
