magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 0 960 960
<< nwell >>
rect 1869 960 2225 1316
rect -90 744 1050 1050
rect -90 216 216 744
rect 744 216 1050 744
rect -90 -90 1050 216
<< pwell >>
rect 216 216 744 744
<< end >>
