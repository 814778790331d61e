magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 0 610 1220
<< nwell >>
rect -90 -90 700 1310
<< end >>
