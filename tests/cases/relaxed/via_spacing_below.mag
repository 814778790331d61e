magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -17 41 114 47
rect -17 -11 -11 41
rect 41 -11 56 41
rect 108 -11 114 41
rect -17 -17 114 -11
<< via1 >>
rect -11 -11 41 41
rect 56 -11 108 41
<< metal2 >>
rect -17 41 114 47
rect -17 -11 -11 41
rect 41 -11 56 41
rect 108 -11 114 41
rect -17 -17 114 -11
<< end >>
