magic
tech sky130A
magscale 1 2
timestamp 1797723253
<< checkpaint >>
rect -1260 -1260 1261 1261
<< dnwell >>
rect 0 0 184 744
<< nwell >>
rect -90 -90 274 834
<< locali >>
rect 0 2193 184 2196
rect 0 2159 29 2193
rect 63 2159 121 2193
rect 155 2159 184 2193
rect 0 2156 184 2159
rect 0 17 184 20
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -20 184 -17
<< viali >>
rect 29 2159 63 2193
rect 121 2159 155 2193
rect 29 -17 63 17
rect 121 -17 155 17
<< metal1 >>
rect 0 2193 184 2224
rect 0 2159 29 2193
rect 63 2159 121 2193
rect 155 2159 184 2193
rect 0 2128 184 2159
rect 0 17 184 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 184 17
rect 0 -48 184 -17
<< labels >>
rlabel metal1 0 2128 184 2224 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 184 48 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 2176
string generator cells/rs_fill_2/rs_fill_2.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
