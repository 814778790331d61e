magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 2230 960 3190 1920
rect 0 0 960 960
<< nwell >>
rect 2140 1704 3280 2010
rect 2140 1176 2446 1704
rect 2974 1176 3280 1704
rect 2140 870 3280 1176
rect -90 744 1050 1050
rect -90 216 216 744
rect 744 216 1050 744
rect -90 -90 1050 216
<< pwell >>
rect 2446 1176 2974 1704
rect 216 216 744 744
<< end >>
