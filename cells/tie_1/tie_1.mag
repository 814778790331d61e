magic
tech sky130A
magscale 1 2
timestamp 1797723251
<< checkpaint >>
rect -1044 1261 1964 1788
rect -1260 -1044 1964 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 920 744
<< nwell >>
rect 238 1660 634 1960
rect -90 528 1010 834
rect -90 216 216 528
rect 704 216 1010 528
rect -90 -90 1010 216
<< pwell >>
rect 216 216 704 528
<< pmos >>
rect 489 1710 523 1910
<< nmoslvt >>
rect 489 308 523 436
<< ndiff >>
rect 428 425 489 436
rect 428 391 440 425
rect 474 391 489 425
rect 428 353 489 391
rect 428 319 440 353
rect 474 319 489 353
rect 428 308 489 319
rect 523 425 584 436
rect 523 391 538 425
rect 572 391 584 425
rect 523 353 584 391
rect 523 319 538 353
rect 572 319 584 353
rect 523 308 584 319
<< pdiff >>
rect 428 1863 489 1910
rect 428 1829 440 1863
rect 474 1829 489 1863
rect 428 1791 489 1829
rect 428 1757 440 1791
rect 474 1757 489 1791
rect 428 1710 489 1757
rect 523 1863 584 1910
rect 523 1829 538 1863
rect 572 1829 584 1863
rect 523 1791 584 1829
rect 523 1757 538 1791
rect 572 1757 584 1791
rect 523 1710 584 1757
<< ndiffc >>
rect 440 391 474 425
rect 440 319 474 353
rect 538 391 572 425
rect 538 319 572 353
<< pdiffc >>
rect 440 1829 474 1863
rect 440 1757 474 1791
rect 538 1829 572 1863
rect 538 1757 572 1791
<< psubdiff >>
rect 70 1130 152 1154
rect 70 1096 94 1130
rect 128 1096 152 1130
rect 70 1058 152 1096
rect 70 1024 94 1058
rect 128 1024 152 1058
rect 70 1000 152 1024
rect 288 425 370 449
rect 288 391 312 425
rect 346 391 370 425
rect 288 353 370 391
rect 288 319 312 353
rect 346 319 370 353
rect 288 295 370 319
<< nsubdiff >>
rect 288 1863 370 1887
rect 288 1829 312 1863
rect 346 1829 370 1863
rect 288 1791 370 1829
rect 288 1757 312 1791
rect 346 1757 370 1791
rect 288 1733 370 1757
rect 750 710 832 734
rect 750 676 774 710
rect 808 676 832 710
rect 750 638 832 676
rect 750 604 774 638
rect 808 604 832 638
rect 750 580 832 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
rect 312 391 346 425
rect 312 319 346 353
<< nsubdiffcont >>
rect 312 1829 346 1863
rect 312 1757 346 1791
rect 774 676 808 710
rect 774 604 808 638
<< poly >>
rect 489 1910 523 1940
rect 489 1648 523 1710
rect 380 1632 523 1648
rect 380 1598 393 1632
rect 427 1598 523 1632
rect 380 1560 523 1598
rect 380 1526 393 1560
rect 427 1526 523 1560
rect 380 1510 523 1526
rect 380 1278 523 1294
rect 380 1244 393 1278
rect 427 1244 523 1278
rect 380 1206 523 1244
rect 380 1172 393 1206
rect 427 1172 523 1206
rect 380 1156 523 1172
rect 489 436 523 1156
rect 489 278 523 308
<< polycont >>
rect 393 1598 427 1632
rect 393 1526 427 1560
rect 393 1244 427 1278
rect 393 1172 427 1206
<< locali >>
rect 0 2193 920 2196
rect 0 2159 29 2193
rect 63 2159 121 2193
rect 155 2159 213 2193
rect 247 2159 305 2193
rect 339 2159 397 2193
rect 431 2159 489 2193
rect 523 2159 581 2193
rect 615 2159 673 2193
rect 707 2159 765 2193
rect 799 2159 857 2193
rect 891 2159 920 2193
rect 0 2156 920 2159
rect 309 1863 349 1879
rect 309 1829 312 1863
rect 346 1829 349 1863
rect 309 1791 349 1829
rect 309 1757 312 1791
rect 346 1757 349 1791
rect 309 1652 349 1757
rect 437 1863 477 2156
rect 437 1829 440 1863
rect 474 1829 477 1863
rect 437 1791 477 1829
rect 437 1757 440 1791
rect 474 1757 477 1791
rect 437 1741 477 1757
rect 535 1863 575 1879
rect 535 1829 538 1863
rect 572 1829 575 1863
rect 535 1791 575 1829
rect 535 1757 538 1791
rect 572 1757 575 1791
rect 309 1632 431 1652
rect 309 1598 393 1632
rect 427 1598 431 1632
rect 309 1560 431 1598
rect 309 1546 393 1560
rect 91 1526 393 1546
rect 427 1526 431 1560
rect 91 1506 431 1526
rect 91 1130 131 1506
rect 535 1480 575 1757
rect 771 1420 811 2156
rect 91 1096 94 1130
rect 128 1096 131 1130
rect 91 1058 131 1096
rect 91 1024 94 1058
rect 128 1024 131 1058
rect 91 20 131 1024
rect 309 1380 811 1420
rect 309 1294 349 1380
rect 309 1278 431 1294
rect 309 1244 393 1278
rect 427 1244 431 1278
rect 309 1206 431 1244
rect 309 1172 393 1206
rect 427 1172 431 1206
rect 309 1156 431 1172
rect 309 425 349 1156
rect 309 391 312 425
rect 346 391 349 425
rect 309 353 349 391
rect 309 319 312 353
rect 346 319 349 353
rect 309 303 349 319
rect 437 425 477 441
rect 437 391 440 425
rect 474 391 477 425
rect 437 353 477 391
rect 437 319 440 353
rect 474 319 477 353
rect 437 20 477 319
rect 535 425 575 880
rect 771 710 811 1380
rect 771 676 774 710
rect 808 676 811 710
rect 771 638 811 676
rect 771 604 774 638
rect 808 604 811 638
rect 771 574 811 604
rect 535 391 538 425
rect 572 391 575 425
rect 535 353 575 391
rect 535 319 538 353
rect 572 319 575 353
rect 535 303 575 319
rect 0 17 920 20
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -20 920 -17
<< viali >>
rect 29 2159 63 2193
rect 121 2159 155 2193
rect 213 2159 247 2193
rect 305 2159 339 2193
rect 397 2159 431 2193
rect 489 2159 523 2193
rect 581 2159 615 2193
rect 673 2159 707 2193
rect 765 2159 799 2193
rect 857 2159 891 2193
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 2193 920 2224
rect 0 2159 29 2193
rect 63 2159 121 2193
rect 155 2159 213 2193
rect 247 2159 305 2193
rect 339 2159 397 2193
rect 431 2159 489 2193
rect 523 2159 581 2193
rect 615 2159 673 2193
rect 707 2159 765 2193
rect 799 2159 857 2193
rect 891 2159 920 2193
rect 0 2128 920 2159
rect 0 17 920 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel locali 535 1520 575 1600 0 HI
port 1 nsew signal output
rlabel locali 535 800 575 880 0 LO
port 2 nsew signal output
rlabel metal1 0 2128 920 2224 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -48 920 48 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 2176
string generator cells/tie_1/tie_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
