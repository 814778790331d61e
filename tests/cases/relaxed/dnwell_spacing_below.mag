magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 0 960 960
rect 2229 0 3189 960
<< nwell >>
rect -90 744 1050 1050
rect 2139 744 3279 1050
rect -90 216 216 744
rect 744 216 1050 744
rect 2139 216 2445 744
rect 2973 216 3279 744
rect -90 -90 1050 216
rect 2139 -90 3279 216
<< pwell >>
rect 216 216 744 744
rect 2445 216 2973 744
<< end >>
