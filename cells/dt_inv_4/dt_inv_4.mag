magic
tech sky130A
magscale 1 2
timestamp 1797743028
<< checkpaint >>
rect -1044 1261 2240 1788
rect -1260 -1044 2240 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 1196 744
<< nwell >>
rect 238 1660 928 1960
rect -90 528 1286 834
rect -90 216 216 528
rect 980 216 1286 528
rect -90 -90 1286 216
<< pwell >>
rect 216 216 980 528
<< pmos >>
rect 489 1710 523 1910
rect 587 1710 621 1910
rect 685 1710 719 1910
rect 783 1710 817 1910
<< nmoslvt >>
rect 489 308 523 436
rect 587 308 621 436
rect 685 308 719 436
rect 783 308 817 436
<< ndiff >>
rect 428 425 489 436
rect 428 391 440 425
rect 474 391 489 425
rect 428 353 489 391
rect 428 319 440 353
rect 474 319 489 353
rect 428 308 489 319
rect 523 425 587 436
rect 523 391 538 425
rect 572 391 587 425
rect 523 353 587 391
rect 523 319 538 353
rect 572 319 587 353
rect 523 308 587 319
rect 621 425 685 436
rect 621 391 636 425
rect 670 391 685 425
rect 621 353 685 391
rect 621 319 636 353
rect 670 319 685 353
rect 621 308 685 319
rect 719 425 783 436
rect 719 391 734 425
rect 768 391 783 425
rect 719 353 783 391
rect 719 319 734 353
rect 768 319 783 353
rect 719 308 783 319
rect 817 425 878 436
rect 817 391 832 425
rect 866 391 878 425
rect 817 353 878 391
rect 817 319 832 353
rect 866 319 878 353
rect 817 308 878 319
<< pdiff >>
rect 428 1863 489 1910
rect 428 1829 440 1863
rect 474 1829 489 1863
rect 428 1791 489 1829
rect 428 1757 440 1791
rect 474 1757 489 1791
rect 428 1710 489 1757
rect 523 1863 587 1910
rect 523 1829 538 1863
rect 572 1829 587 1863
rect 523 1791 587 1829
rect 523 1757 538 1791
rect 572 1757 587 1791
rect 523 1710 587 1757
rect 621 1863 685 1910
rect 621 1829 636 1863
rect 670 1829 685 1863
rect 621 1791 685 1829
rect 621 1757 636 1791
rect 670 1757 685 1791
rect 621 1710 685 1757
rect 719 1863 783 1910
rect 719 1829 734 1863
rect 768 1829 783 1863
rect 719 1791 783 1829
rect 719 1757 734 1791
rect 768 1757 783 1791
rect 719 1710 783 1757
rect 817 1863 878 1910
rect 817 1829 832 1863
rect 866 1829 878 1863
rect 817 1791 878 1829
rect 817 1757 832 1791
rect 866 1757 878 1791
rect 817 1710 878 1757
<< ndiffc >>
rect 440 391 474 425
rect 440 319 474 353
rect 538 391 572 425
rect 538 319 572 353
rect 636 391 670 425
rect 636 319 670 353
rect 734 391 768 425
rect 734 319 768 353
rect 832 391 866 425
rect 832 319 866 353
<< pdiffc >>
rect 440 1829 474 1863
rect 440 1757 474 1791
rect 538 1829 572 1863
rect 538 1757 572 1791
rect 636 1829 670 1863
rect 636 1757 670 1791
rect 734 1829 768 1863
rect 734 1757 768 1791
rect 832 1829 866 1863
rect 832 1757 866 1791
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
rect 1026 710 1108 734
rect 1026 676 1050 710
rect 1084 676 1108 710
rect 1026 638 1108 676
rect 1026 604 1050 638
rect 1084 604 1108 638
rect 1026 580 1108 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
rect 312 391 346 425
rect 312 319 346 353
<< nsubdiffcont >>
rect 312 1829 346 1863
rect 312 1757 346 1791
rect 1050 676 1084 710
rect 1050 604 1084 638
<< poly >>
rect 489 1910 523 1940
rect 587 1910 621 1940
rect 685 1910 719 1940
rect 783 1910 817 1940
rect 489 1294 523 1710
rect 587 1294 621 1710
rect 685 1294 719 1710
rect 783 1294 817 1710
rect 380 1278 817 1294
rect 380 1244 393 1278
rect 427 1244 817 1278
rect 380 1206 817 1244
rect 380 1172 393 1206
rect 427 1172 817 1206
rect 380 1156 817 1172
rect 489 436 523 1156
rect 587 436 621 1156
rect 685 436 719 1156
rect 783 436 817 1156
rect 489 278 523 308
rect 587 278 621 308
rect 685 278 719 308
rect 783 278 817 308
<< polycont >>
rect 393 1244 427 1278
rect 393 1172 427 1206
<< locali >>
rect 0 2193 1196 2196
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
rect 891 2159 949 2193
rect 983 2159 1041 2193
rect 1075 2159 1133 2193
rect 1167 2159 1196 2193
rect 0 2156 1196 2159
rect 309 1863 349 1879
rect 309 1829 312 1863
rect 346 1829 349 1863
rect 309 1791 349 1829
rect 309 1757 312 1791
rect 346 1757 349 1791
rect 309 1294 349 1757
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
rect 309 1278 431 1294
rect 309 1244 393 1278
rect 427 1244 431 1278
rect 309 1206 431 1244
rect 309 1172 393 1206
rect 427 1172 431 1206
rect 91 1130 131 1160
rect 91 1096 94 1130
rect 128 1096 131 1130
rect 91 1058 131 1096
rect 91 1024 94 1058
rect 128 1024 131 1058
rect 91 20 131 1024
rect 309 1156 431 1172
rect 309 425 349 1156
rect 535 1020 575 1757
rect 633 1863 673 2156
rect 633 1829 636 1863
rect 670 1829 673 1863
rect 633 1791 673 1829
rect 633 1757 636 1791
rect 670 1757 673 1791
rect 633 1741 673 1757
rect 731 1863 771 1879
rect 731 1829 734 1863
rect 768 1829 771 1863
rect 731 1791 771 1829
rect 731 1757 734 1791
rect 768 1757 771 1791
rect 731 1020 771 1757
rect 829 1863 869 2156
rect 829 1829 832 1863
rect 866 1829 869 1863
rect 829 1791 869 1829
rect 829 1757 832 1791
rect 866 1757 869 1791
rect 829 1741 869 1757
rect 535 980 771 1020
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
rect 535 425 575 980
rect 535 391 538 425
rect 572 391 575 425
rect 535 353 575 391
rect 535 319 538 353
rect 572 319 575 353
rect 535 303 575 319
rect 633 425 673 441
rect 633 391 636 425
rect 670 391 673 425
rect 633 353 673 391
rect 633 319 636 353
rect 670 319 673 353
rect 633 20 673 319
rect 731 425 771 980
rect 1047 710 1087 2156
rect 1047 676 1050 710
rect 1084 676 1087 710
rect 1047 638 1087 676
rect 1047 604 1050 638
rect 1084 604 1087 638
rect 1047 574 1087 604
rect 731 391 734 425
rect 768 391 771 425
rect 731 353 771 391
rect 731 319 734 353
rect 768 319 771 353
rect 731 303 771 319
rect 829 425 869 441
rect 829 391 832 425
rect 866 391 869 425
rect 829 353 869 391
rect 829 319 832 353
rect 866 319 869 353
rect 829 20 869 319
rect 0 17 1196 20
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
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -20 1196 -17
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
rect 949 2159 983 2193
rect 1041 2159 1075 2193
rect 1133 2159 1167 2193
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
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
<< metal1 >>
rect 0 2193 1196 2224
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
rect 891 2159 949 2193
rect 983 2159 1041 2193
rect 1075 2159 1133 2193
rect 1167 2159 1196 2193
rect 0 2128 1196 2159
rect 0 17 1196 48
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
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
rlabel locali 309 800 349 880 0 A
port 1 nsew signal input
rlabel locali 535 800 575 880 0 Y
port 2 nsew signal output
rlabel metal1 0 2128 1196 2224 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -48 1196 48 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 2176
string generator cells/dt_inv_4/dt_inv_4.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
