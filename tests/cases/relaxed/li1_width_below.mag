magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 37 200
<< end >>
