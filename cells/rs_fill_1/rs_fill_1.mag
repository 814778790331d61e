magic
tech sky130A
magscale 1 2
timestamp 1797723252
<< checkpaint >>
rect -1260 -1260 1261 1261
<< dnwell >>
rect 0 0 92 744
<< nwell >>
rect -90 -90 182 834
<< locali >>
rect 0 2193 92 2196
rect 0 2159 29 2193
rect 63 2159 92 2193
rect 0 2156 92 2159
rect 0 17 92 20
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -20 92 -17
<< viali >>
rect 29 2159 63 2193
rect 29 -17 63 17
<< metal1 >>
rect 0 2193 92 2224
rect 0 2159 29 2193
rect 63 2159 92 2193
rect 0 2128 92 2159
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
rlabel metal1 0 2128 92 2224 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 92 48 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 2176
string generator cells/rs_fill_1/rs_fill_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
