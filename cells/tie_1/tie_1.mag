magic
tech sky130A
magscale 1 2
timestamp 1797721852
<< checkpaint >>
rect -1260 -1260 1261 1261
<< dnwell >>
rect 0 0 644 744
<< nwell >>
rect -90 -90 734 834
<< pmos >>
rect 360 568 394 696
<< nmoslvt >>
rect 262 940 296 1068
<< ndiff >>
rect 201 1057 262 1068
rect 201 1023 213 1057
rect 247 1023 262 1057
rect 201 985 262 1023
rect 201 951 213 985
rect 247 951 262 985
rect 201 940 262 951
rect 296 1057 357 1068
rect 296 1023 311 1057
rect 345 1023 357 1057
rect 296 985 357 1023
rect 296 951 311 985
rect 345 951 357 985
rect 296 940 357 951
<< pdiff >>
rect 299 685 360 696
rect 299 651 311 685
rect 345 651 360 685
rect 299 613 360 651
rect 299 579 311 613
rect 345 579 360 613
rect 299 568 360 579
rect 394 685 455 696
rect 394 651 409 685
rect 443 651 455 685
rect 394 613 455 651
rect 394 579 409 613
rect 443 579 455 613
rect 394 568 455 579
<< ndiffc >>
rect 213 1023 247 1057
rect 213 951 247 985
rect 311 1023 345 1057
rect 311 951 345 985
<< pdiffc >>
rect 311 651 345 685
rect 311 579 345 613
rect 409 651 443 685
rect 409 579 443 613
<< psubdiff >>
rect 70 1310 152 1334
rect 70 1276 94 1310
rect 128 1276 152 1310
rect 70 1238 152 1276
rect 70 1204 94 1238
rect 128 1204 152 1238
rect 70 1180 152 1204
<< nsubdiff >>
rect 385 210 467 234
rect 385 176 409 210
rect 443 176 467 210
rect 385 138 467 176
rect 385 104 409 138
rect 443 104 467 138
rect 385 80 467 104
<< psubdiffcont >>
rect 94 1276 128 1310
rect 94 1204 128 1238
<< nsubdiffcont >>
rect 409 176 443 210
rect 409 104 443 138
<< poly >>
rect 262 1262 459 1278
rect 262 1228 409 1262
rect 443 1228 459 1262
rect 262 1190 459 1228
rect 262 1156 409 1190
rect 443 1156 459 1190
rect 262 1140 459 1156
rect 262 1068 296 1140
rect 262 910 296 940
rect 360 696 394 726
rect 360 458 394 568
rect 197 442 394 458
rect 197 408 213 442
rect 247 408 394 442
rect 197 370 394 408
rect 197 336 213 370
rect 247 336 394 370
rect 197 320 394 336
<< polycont >>
rect 409 1228 443 1262
rect 409 1156 443 1190
rect 213 408 247 442
rect 213 336 247 370
<< locali >>
rect 0 2193 644 2196
rect 0 2159 29 2193
rect 63 2159 121 2193
rect 155 2159 213 2193
rect 247 2159 305 2193
rect 339 2159 397 2193
rect 431 2159 489 2193
rect 523 2159 581 2193
rect 615 2159 644 2193
rect 0 2156 644 2159
rect 91 1310 131 1340
rect 91 1276 94 1310
rect 128 1276 131 1310
rect 91 1238 131 1276
rect 91 1204 94 1238
rect 128 1204 131 1238
rect 91 20 131 1204
rect 210 1057 250 1073
rect 210 1023 213 1057
rect 247 1023 250 1057
rect 210 985 250 1023
rect 210 951 213 985
rect 247 951 250 985
rect 210 442 250 951
rect 308 1057 348 1320
rect 308 1023 311 1057
rect 345 1023 348 1057
rect 308 985 348 1023
rect 308 951 311 985
rect 345 951 348 985
rect 308 860 348 951
rect 406 1262 446 2156
rect 406 1228 409 1262
rect 443 1228 446 1262
rect 406 1190 446 1228
rect 406 1156 409 1190
rect 443 1156 446 1190
rect 210 408 213 442
rect 247 408 250 442
rect 210 370 250 408
rect 308 685 348 780
rect 308 651 311 685
rect 345 651 348 685
rect 308 613 348 651
rect 308 579 311 613
rect 345 579 348 613
rect 308 400 348 579
rect 406 685 446 1156
rect 406 651 409 685
rect 443 651 446 685
rect 406 613 446 651
rect 406 579 409 613
rect 443 579 446 613
rect 210 336 213 370
rect 247 336 250 370
rect 210 20 250 336
rect 406 210 446 579
rect 406 176 409 210
rect 443 176 446 210
rect 406 138 446 176
rect 406 104 409 138
rect 443 104 446 138
rect 406 74 446 104
rect 0 17 644 20
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -20 644 -17
<< viali >>
rect 29 2159 63 2193
rect 121 2159 155 2193
rect 213 2159 247 2193
rect 305 2159 339 2193
rect 397 2159 431 2193
rect 489 2159 523 2193
rect 581 2159 615 2193
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 2193 644 2224
rect 0 2159 29 2193
rect 63 2159 121 2193
rect 155 2159 213 2193
rect 247 2159 305 2193
rect 339 2159 397 2193
rect 431 2159 489 2193
rect 523 2159 581 2193
rect 615 2159 644 2193
rect 0 2128 644 2159
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
rlabel locali 308 640 348 720 0 HI
port 1 nsew signal output
rlabel locali 308 1160 348 1240 0 LO
port 2 nsew signal output
rlabel metal1 0 2128 644 2224 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -48 644 48 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 2176
string generator cells/tie_1/tie_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
