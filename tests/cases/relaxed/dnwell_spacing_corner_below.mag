magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 2229 960 3189 1920
rect 0 0 960 960
<< nwell >>
rect 2139 1704 3279 2010
rect 2139 1176 2445 1704
rect 2973 1176 3279 1704
rect 2139 870 3279 1176
rect -90 744 1050 1050
rect -90 216 216 744
rect 744 216 1050 744
rect -90 -90 1050 216
<< pwell >>
rect 2445 1176 2973 1704
rect 216 216 744 744
<< end >>
