magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -17 41 47 47
rect -17 -11 -11 41
rect 41 -11 47 41
rect -17 -17 47 -11
<< via1 >>
rect -11 -11 41 41
<< metal2 >>
rect -17 41 47 47
rect -17 -11 -11 41
rect 41 -11 47 41
rect -17 -17 47 -11
<< end >>
