magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -17 41 183 47
rect -17 -11 -11 41
rect 41 -11 183 41
rect -17 -17 183 -11
<< via1 >>
rect -11 -11 41 41
<< metal2 >>
rect -17 41 183 47
rect -17 -11 -11 41
rect 41 -11 183 41
rect -17 -17 183 -11
<< end >>
