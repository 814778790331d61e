magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 114 200 190 400
rect 0 0 76 200
<< end >>
