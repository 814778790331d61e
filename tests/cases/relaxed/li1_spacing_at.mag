magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 76 200
rect 114 0 190 200
<< end >>
