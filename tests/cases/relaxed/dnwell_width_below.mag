magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 0 609 1220
<< nwell >>
rect -90 -90 699 1310
<< end >>
