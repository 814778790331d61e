magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -17 41 115 47
rect -17 -11 -11 41
rect 41 -11 57 41
rect 109 -11 115 41
rect -17 -17 115 -11
<< via1 >>
rect -11 -11 41 41
rect 57 -11 109 41
<< metal2 >>
rect -17 41 115 47
rect -17 -11 -11 41
rect 41 -11 57 41
rect 109 -11 115 41
rect -17 -17 115 -11
<< end >>
