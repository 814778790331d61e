magic
tech sky130A
magscale 1 2
timestamp 1797814403
<< checkpaint >>
rect -1260 -1260 1261 1261
<< dnwell >>
rect 0 0 1196 744
<< nwell >>
rect -90 -90 1286 834
<< pmos >>
rect 397 536 431 736
rect 495 536 529 736
rect 593 536 627 736
rect 691 536 725 736
rect 789 536 823 736
rect 887 536 921 736
<< nmoslvt >>
rect 299 924 333 1302
<< ndiff >>
rect 238 1274 299 1302
rect 238 1240 250 1274
rect 284 1240 299 1274
rect 238 1202 299 1240
rect 238 1168 250 1202
rect 284 1168 299 1202
rect 238 1130 299 1168
rect 238 1096 250 1130
rect 284 1096 299 1130
rect 238 1058 299 1096
rect 238 1024 250 1058
rect 284 1024 299 1058
rect 238 986 299 1024
rect 238 952 250 986
rect 284 952 299 986
rect 238 924 299 952
rect 333 1274 394 1302
rect 333 1240 348 1274
rect 382 1240 394 1274
rect 333 1202 394 1240
rect 333 1168 348 1202
rect 382 1168 394 1202
rect 333 1130 394 1168
rect 333 1096 348 1130
rect 382 1096 394 1130
rect 333 1058 394 1096
rect 333 1024 348 1058
rect 382 1024 394 1058
rect 333 986 394 1024
rect 333 952 348 986
rect 382 952 394 986
rect 333 924 394 952
<< pdiff >>
rect 336 725 397 736
rect 336 691 348 725
rect 382 691 397 725
rect 336 653 397 691
rect 336 619 348 653
rect 382 619 397 653
rect 336 581 397 619
rect 336 547 348 581
rect 382 547 397 581
rect 336 536 397 547
rect 431 725 495 736
rect 431 691 446 725
rect 480 691 495 725
rect 431 653 495 691
rect 431 619 446 653
rect 480 619 495 653
rect 431 581 495 619
rect 431 547 446 581
rect 480 547 495 581
rect 431 536 495 547
rect 529 725 593 736
rect 529 691 544 725
rect 578 691 593 725
rect 529 653 593 691
rect 529 619 544 653
rect 578 619 593 653
rect 529 581 593 619
rect 529 547 544 581
rect 578 547 593 581
rect 529 536 593 547
rect 627 725 691 736
rect 627 691 642 725
rect 676 691 691 725
rect 627 653 691 691
rect 627 619 642 653
rect 676 619 691 653
rect 627 581 691 619
rect 627 547 642 581
rect 676 547 691 581
rect 627 536 691 547
rect 725 725 789 736
rect 725 691 740 725
rect 774 691 789 725
rect 725 653 789 691
rect 725 619 740 653
rect 774 619 789 653
rect 725 581 789 619
rect 725 547 740 581
rect 774 547 789 581
rect 725 536 789 547
rect 823 725 887 736
rect 823 691 838 725
rect 872 691 887 725
rect 823 653 887 691
rect 823 619 838 653
rect 872 619 887 653
rect 823 581 887 619
rect 823 547 838 581
rect 872 547 887 581
rect 823 536 887 547
rect 921 725 982 736
rect 921 691 936 725
rect 970 691 982 725
rect 921 653 982 691
rect 921 619 936 653
rect 970 619 982 653
rect 921 581 982 619
rect 921 547 936 581
rect 970 547 982 581
rect 921 536 982 547
<< ndiffc >>
rect 250 1240 284 1274
rect 250 1168 284 1202
rect 250 1096 284 1130
rect 250 1024 284 1058
rect 250 952 284 986
rect 348 1240 382 1274
rect 348 1168 382 1202
rect 348 1096 382 1130
rect 348 1024 382 1058
rect 348 952 382 986
<< pdiffc >>
rect 348 691 382 725
rect 348 619 382 653
rect 348 547 382 581
rect 446 691 480 725
rect 446 619 480 653
rect 446 547 480 581
rect 544 691 578 725
rect 544 619 578 653
rect 544 547 578 581
rect 642 691 676 725
rect 642 619 676 653
rect 642 547 676 581
rect 740 691 774 725
rect 740 619 774 653
rect 740 547 774 581
rect 838 691 872 725
rect 838 619 872 653
rect 838 547 872 581
rect 936 691 970 725
rect 936 619 970 653
rect 936 547 970 581
<< psubdiff >>
rect 70 1130 152 1154
rect 70 1096 94 1130
rect 128 1096 152 1130
rect 70 1058 152 1096
rect 70 1024 94 1058
rect 128 1024 152 1058
rect 70 1000 152 1024
<< nsubdiff >>
rect 1047 710 1129 734
rect 1047 676 1071 710
rect 1105 676 1129 710
rect 1047 638 1129 676
rect 1047 604 1071 638
rect 1105 604 1129 638
rect 1047 580 1129 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
<< nsubdiffcont >>
rect 1071 676 1105 710
rect 1071 604 1105 638
<< poly >>
rect 299 1302 333 1332
rect 162 873 216 889
rect 162 839 172 873
rect 206 840 216 873
rect 299 840 333 924
rect 206 839 921 840
rect 162 801 921 839
rect 162 767 172 801
rect 206 800 921 801
rect 206 767 216 800
rect 162 751 216 767
rect 397 736 431 800
rect 495 736 529 800
rect 593 736 627 800
rect 691 736 725 800
rect 789 736 823 800
rect 887 736 921 800
rect 397 506 431 536
rect 495 506 529 536
rect 593 506 627 536
rect 691 506 725 536
rect 789 506 823 536
rect 887 506 921 536
<< polycont >>
rect 172 839 206 873
rect 172 767 206 801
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
rect 91 1130 131 1160
rect 91 1096 94 1130
rect 128 1096 131 1130
rect 91 1058 131 1096
rect 91 1024 94 1058
rect 128 1024 131 1058
rect 91 20 131 1024
rect 169 873 209 1879
rect 169 839 172 873
rect 206 839 209 873
rect 169 801 209 839
rect 169 767 172 801
rect 206 767 209 801
rect 169 303 209 767
rect 247 1274 287 1290
rect 247 1240 250 1274
rect 284 1240 287 1274
rect 247 1202 287 1240
rect 247 1168 250 1202
rect 284 1168 287 1202
rect 247 1130 287 1168
rect 247 1096 250 1130
rect 284 1096 287 1130
rect 247 1058 287 1096
rect 247 1024 250 1058
rect 284 1024 287 1058
rect 247 986 287 1024
rect 247 952 250 986
rect 284 952 287 986
rect 247 20 287 952
rect 345 1274 385 1290
rect 345 1240 348 1274
rect 382 1240 385 1274
rect 345 1202 385 1240
rect 345 1168 348 1202
rect 382 1168 385 1202
rect 345 1130 385 1168
rect 345 1096 348 1130
rect 382 1096 385 1130
rect 345 1058 385 1096
rect 345 1024 348 1058
rect 382 1024 385 1058
rect 345 986 385 1024
rect 345 952 348 986
rect 382 952 385 986
rect 345 725 385 952
rect 345 691 348 725
rect 382 691 385 725
rect 345 653 385 691
rect 345 619 348 653
rect 382 619 385 653
rect 345 581 385 619
rect 345 547 348 581
rect 382 547 385 581
rect 345 480 385 547
rect 443 725 483 2156
rect 443 691 446 725
rect 480 691 483 725
rect 443 653 483 691
rect 443 619 446 653
rect 480 619 483 653
rect 443 581 483 619
rect 443 547 446 581
rect 480 547 483 581
rect 443 531 483 547
rect 541 725 581 741
rect 541 691 544 725
rect 578 691 581 725
rect 541 653 581 691
rect 541 619 544 653
rect 578 619 581 653
rect 541 581 581 619
rect 541 547 544 581
rect 578 547 581 581
rect 541 480 581 547
rect 639 725 679 2156
rect 639 691 642 725
rect 676 691 679 725
rect 639 653 679 691
rect 639 619 642 653
rect 676 619 679 653
rect 639 581 679 619
rect 639 547 642 581
rect 676 547 679 581
rect 639 531 679 547
rect 737 725 777 741
rect 737 691 740 725
rect 774 691 777 725
rect 737 653 777 691
rect 737 619 740 653
rect 774 619 777 653
rect 737 581 777 619
rect 737 547 740 581
rect 774 547 777 581
rect 737 480 777 547
rect 835 725 875 2156
rect 835 691 838 725
rect 872 691 875 725
rect 835 653 875 691
rect 835 619 838 653
rect 872 619 875 653
rect 835 581 875 619
rect 835 547 838 581
rect 872 547 875 581
rect 835 531 875 547
rect 933 725 973 741
rect 933 691 936 725
rect 970 691 973 725
rect 933 653 973 691
rect 933 619 936 653
rect 970 619 973 653
rect 933 581 973 619
rect 933 547 936 581
rect 970 547 973 581
rect 1068 710 1108 2156
rect 1068 676 1071 710
rect 1105 676 1108 710
rect 1068 638 1108 676
rect 1068 604 1071 638
rect 1105 604 1108 638
rect 1068 574 1108 604
rect 933 480 973 547
rect 345 440 973 480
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
rlabel locali 169 800 209 880 0 A
port 1 nsew signal input
rlabel locali 345 800 385 880 0 Y
port 2 nsew signal output
rlabel metal1 0 2128 1196 2224 0 VPWR
port 3 nsew power bidirectional
rlabel metal1 0 -48 1196 48 0 VGND
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 2176
string generator cells/cmos_inv_1/cmos_inv_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
