magic
tech sky130A
magscale 1 2
timestamp 1797757510
<< checkpaint >>
rect -1044 1261 3342 1788
rect -1260 -1044 3342 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 2300 744
<< nwell >>
rect 238 1660 634 1960
rect 980 1660 1376 1960
rect 1640 1660 2036 1960
rect -90 528 2390 834
rect -90 216 216 528
rect 680 216 958 528
rect 1422 216 1618 528
rect 2082 216 2390 528
rect -90 -90 2390 216
<< pwell >>
rect 216 216 680 528
rect 958 216 1422 528
rect 1618 216 2082 528
<< pmos >>
rect 489 1710 523 1838
rect 1231 1710 1265 1838
rect 1891 1710 1925 1910
rect 603 568 637 736
rect 701 568 735 736
rect 799 568 833 736
rect 897 568 931 736
rect 995 568 1029 736
rect 1093 568 1127 736
<< nmoslvt >>
rect 799 924 833 1176
rect 897 924 931 1176
rect 489 308 523 392
rect 1231 308 1265 392
rect 1891 308 1925 436
<< ndiff >>
rect 738 1139 799 1176
rect 738 1105 750 1139
rect 784 1105 799 1139
rect 738 1067 799 1105
rect 738 1033 750 1067
rect 784 1033 799 1067
rect 738 995 799 1033
rect 738 961 750 995
rect 784 961 799 995
rect 738 924 799 961
rect 833 1139 897 1176
rect 833 1105 848 1139
rect 882 1105 897 1139
rect 833 1067 897 1105
rect 833 1033 848 1067
rect 882 1033 897 1067
rect 833 995 897 1033
rect 833 961 848 995
rect 882 961 897 995
rect 833 924 897 961
rect 931 1139 992 1176
rect 931 1105 946 1139
rect 980 1105 992 1139
rect 931 1067 992 1105
rect 931 1033 946 1067
rect 980 1033 992 1067
rect 931 995 992 1033
rect 931 961 946 995
rect 980 961 992 995
rect 931 924 992 961
rect 428 367 489 392
rect 428 333 440 367
rect 474 333 489 367
rect 428 308 489 333
rect 523 367 584 392
rect 523 333 538 367
rect 572 333 584 367
rect 523 308 584 333
rect 1170 367 1231 392
rect 1170 333 1182 367
rect 1216 333 1231 367
rect 1170 308 1231 333
rect 1265 367 1326 392
rect 1265 333 1280 367
rect 1314 333 1326 367
rect 1265 308 1326 333
rect 1830 425 1891 436
rect 1830 391 1842 425
rect 1876 391 1891 425
rect 1830 353 1891 391
rect 1830 319 1842 353
rect 1876 319 1891 353
rect 1830 308 1891 319
rect 1925 425 1986 436
rect 1925 391 1940 425
rect 1974 391 1986 425
rect 1925 353 1986 391
rect 1925 319 1940 353
rect 1974 319 1986 353
rect 1925 308 1986 319
<< pdiff >>
rect 428 1827 489 1838
rect 428 1793 440 1827
rect 474 1793 489 1827
rect 428 1755 489 1793
rect 428 1721 440 1755
rect 474 1721 489 1755
rect 428 1710 489 1721
rect 523 1827 584 1838
rect 523 1793 538 1827
rect 572 1793 584 1827
rect 523 1755 584 1793
rect 523 1721 538 1755
rect 572 1721 584 1755
rect 1170 1827 1231 1838
rect 1170 1793 1182 1827
rect 1216 1793 1231 1827
rect 1170 1755 1231 1793
rect 523 1710 584 1721
rect 1170 1721 1182 1755
rect 1216 1721 1231 1755
rect 1170 1710 1231 1721
rect 1265 1827 1326 1838
rect 1265 1793 1280 1827
rect 1314 1793 1326 1827
rect 1265 1755 1326 1793
rect 1265 1721 1280 1755
rect 1314 1721 1326 1755
rect 1830 1863 1891 1910
rect 1830 1829 1842 1863
rect 1876 1829 1891 1863
rect 1830 1791 1891 1829
rect 1830 1757 1842 1791
rect 1876 1757 1891 1791
rect 1265 1710 1326 1721
rect 1830 1710 1891 1757
rect 1925 1863 1986 1910
rect 1925 1829 1940 1863
rect 1974 1829 1986 1863
rect 1925 1791 1986 1829
rect 1925 1757 1940 1791
rect 1974 1757 1986 1791
rect 1925 1710 1986 1757
rect 542 705 603 736
rect 542 671 554 705
rect 588 671 603 705
rect 542 633 603 671
rect 542 599 554 633
rect 588 599 603 633
rect 542 568 603 599
rect 637 705 701 736
rect 637 671 652 705
rect 686 671 701 705
rect 637 633 701 671
rect 637 599 652 633
rect 686 599 701 633
rect 637 568 701 599
rect 735 705 799 736
rect 735 671 750 705
rect 784 671 799 705
rect 735 633 799 671
rect 735 599 750 633
rect 784 599 799 633
rect 735 568 799 599
rect 833 705 897 736
rect 833 671 848 705
rect 882 671 897 705
rect 833 633 897 671
rect 833 599 848 633
rect 882 599 897 633
rect 833 568 897 599
rect 931 705 995 736
rect 931 671 946 705
rect 980 671 995 705
rect 931 633 995 671
rect 931 599 946 633
rect 980 599 995 633
rect 931 568 995 599
rect 1029 705 1093 736
rect 1029 671 1044 705
rect 1078 671 1093 705
rect 1029 633 1093 671
rect 1029 599 1044 633
rect 1078 599 1093 633
rect 1029 568 1093 599
rect 1127 705 1188 736
rect 1127 671 1142 705
rect 1176 671 1188 705
rect 1127 633 1188 671
rect 1127 599 1142 633
rect 1176 599 1188 633
rect 1127 568 1188 599
<< ndiffc >>
rect 750 1105 784 1139
rect 750 1033 784 1067
rect 750 961 784 995
rect 848 1105 882 1139
rect 848 1033 882 1067
rect 848 961 882 995
rect 946 1105 980 1139
rect 946 1033 980 1067
rect 946 961 980 995
rect 440 333 474 367
rect 538 333 572 367
rect 1182 333 1216 367
rect 1280 333 1314 367
rect 1842 391 1876 425
rect 1842 319 1876 353
rect 1940 391 1974 425
rect 1940 319 1974 353
<< pdiffc >>
rect 440 1793 474 1827
rect 440 1721 474 1755
rect 538 1793 572 1827
rect 538 1721 572 1755
rect 1182 1793 1216 1827
rect 1182 1721 1216 1755
rect 1280 1793 1314 1827
rect 1280 1721 1314 1755
rect 1842 1829 1876 1863
rect 1842 1757 1876 1791
rect 1940 1829 1974 1863
rect 1940 1757 1974 1791
rect 554 671 588 705
rect 554 599 588 633
rect 652 671 686 705
rect 652 599 686 633
rect 750 671 784 705
rect 750 599 784 633
rect 848 671 882 705
rect 848 599 882 633
rect 946 671 980 705
rect 946 599 980 633
rect 1044 671 1078 705
rect 1044 599 1078 633
rect 1142 671 1176 705
rect 1142 599 1176 633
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
rect 1030 425 1112 449
rect 288 353 370 391
rect 288 319 312 353
rect 346 319 370 353
rect 288 295 370 319
rect 1030 391 1054 425
rect 1088 391 1112 425
rect 1690 425 1772 449
rect 1030 353 1112 391
rect 1030 319 1054 353
rect 1088 319 1112 353
rect 1030 295 1112 319
rect 1690 391 1714 425
rect 1748 391 1772 425
rect 1690 353 1772 391
rect 1690 319 1714 353
rect 1748 319 1772 353
rect 1690 295 1772 319
<< nsubdiff >>
rect 288 1863 370 1887
rect 288 1829 312 1863
rect 346 1829 370 1863
rect 1030 1863 1112 1887
rect 288 1791 370 1829
rect 288 1757 312 1791
rect 346 1757 370 1791
rect 288 1733 370 1757
rect 1030 1829 1054 1863
rect 1088 1829 1112 1863
rect 1690 1863 1772 1887
rect 1030 1791 1112 1829
rect 1030 1757 1054 1791
rect 1088 1757 1112 1791
rect 1030 1733 1112 1757
rect 1690 1829 1714 1863
rect 1748 1829 1772 1863
rect 1690 1791 1772 1829
rect 1690 1757 1714 1791
rect 1748 1757 1772 1791
rect 1690 1733 1772 1757
rect 169 710 251 734
rect 169 676 193 710
rect 227 676 251 710
rect 169 638 251 676
rect 169 604 193 638
rect 227 604 251 638
rect 169 580 251 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
rect 312 391 346 425
rect 312 319 346 353
rect 1054 391 1088 425
rect 1054 319 1088 353
rect 1714 391 1748 425
rect 1714 319 1748 353
<< nsubdiffcont >>
rect 312 1829 346 1863
rect 312 1757 346 1791
rect 1054 1829 1088 1863
rect 1054 1757 1088 1791
rect 1714 1829 1748 1863
rect 1714 1757 1748 1791
rect 193 676 227 710
rect 193 604 227 638
<< poly >>
rect 1891 1910 1925 1940
rect 489 1838 523 1868
rect 1231 1838 1265 1868
rect 489 1420 523 1710
rect 489 1386 931 1420
rect 489 1294 523 1386
rect 380 1278 523 1294
rect 380 1244 393 1278
rect 427 1244 523 1278
rect 380 1206 523 1244
rect 380 1172 393 1206
rect 427 1172 523 1206
rect 789 1324 843 1340
rect 789 1290 799 1324
rect 833 1290 843 1324
rect 789 1252 843 1290
rect 789 1218 799 1252
rect 833 1218 843 1252
rect 789 1202 843 1218
rect 799 1176 833 1202
rect 897 1176 931 1386
rect 1231 1294 1265 1710
rect 1891 1294 1925 1710
rect 1122 1278 1265 1294
rect 1122 1244 1135 1278
rect 1169 1244 1265 1278
rect 1122 1206 1265 1244
rect 380 1156 523 1172
rect 489 474 523 1156
rect 1122 1172 1135 1206
rect 1169 1172 1265 1206
rect 1122 1156 1265 1172
rect 1782 1278 1925 1294
rect 1782 1244 1795 1278
rect 1829 1244 1925 1278
rect 1782 1206 1925 1244
rect 1782 1172 1795 1206
rect 1829 1172 1925 1206
rect 1782 1156 1925 1172
rect 799 846 833 924
rect 897 894 931 924
rect 799 812 1127 846
rect 603 736 637 766
rect 701 736 735 766
rect 799 736 833 766
rect 897 736 931 812
rect 995 736 1029 812
rect 1093 736 1127 812
rect 603 474 637 568
rect 701 474 735 568
rect 799 474 833 568
rect 897 538 931 568
rect 995 538 1029 568
rect 1093 538 1127 568
rect 1231 529 1265 1156
rect 1173 519 1265 529
rect 1173 485 1189 519
rect 1223 485 1265 519
rect 1173 475 1265 485
rect 489 440 833 474
rect 489 392 523 440
rect 1231 392 1265 475
rect 1891 436 1925 1156
rect 489 278 523 308
rect 1231 278 1265 308
rect 1891 278 1925 308
<< polycont >>
rect 393 1244 427 1278
rect 393 1172 427 1206
rect 799 1290 833 1324
rect 799 1218 833 1252
rect 1135 1244 1169 1278
rect 1135 1172 1169 1206
rect 1795 1244 1829 1278
rect 1795 1172 1829 1206
rect 1189 485 1223 519
<< locali >>
rect 0 2193 2300 2196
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
rect 1167 2159 1225 2193
rect 1259 2159 1317 2193
rect 1351 2159 1409 2193
rect 1443 2159 1501 2193
rect 1535 2159 1593 2193
rect 1627 2159 1685 2193
rect 1719 2159 1777 2193
rect 1811 2159 1869 2193
rect 1903 2159 1961 2193
rect 1995 2159 2053 2193
rect 2087 2159 2145 2193
rect 2179 2159 2237 2193
rect 2271 2159 2300 2193
rect 0 2156 2300 2159
rect 91 1130 131 1160
rect 91 1096 94 1130
rect 128 1096 131 1130
rect 91 1058 131 1096
rect 91 1024 94 1058
rect 128 1024 131 1058
rect 91 20 131 1024
rect 190 710 230 2156
rect 190 676 193 710
rect 227 676 230 710
rect 190 638 230 676
rect 190 604 193 638
rect 227 604 230 638
rect 190 574 230 604
rect 309 1863 349 1879
rect 309 1829 312 1863
rect 346 1829 349 1863
rect 309 1791 349 1829
rect 309 1757 312 1791
rect 346 1757 349 1791
rect 309 1294 349 1757
rect 437 1827 477 2156
rect 437 1793 440 1827
rect 474 1793 477 1827
rect 437 1755 477 1793
rect 437 1721 440 1755
rect 474 1721 477 1755
rect 437 1705 477 1721
rect 535 1827 575 1879
rect 535 1793 538 1827
rect 572 1793 575 1827
rect 535 1755 575 1793
rect 535 1721 538 1755
rect 572 1721 575 1755
rect 309 1278 431 1294
rect 309 1244 393 1278
rect 427 1244 431 1278
rect 309 1206 431 1244
rect 309 1172 393 1206
rect 427 1172 431 1206
rect 309 1156 431 1172
rect 535 1242 575 1721
rect 1051 1863 1091 1879
rect 1051 1829 1054 1863
rect 1088 1829 1091 1863
rect 1051 1791 1091 1829
rect 1051 1757 1054 1791
rect 1088 1757 1091 1791
rect 796 1324 836 1340
rect 796 1290 799 1324
rect 833 1290 836 1324
rect 796 1252 836 1290
rect 796 1242 799 1252
rect 535 1218 799 1242
rect 833 1218 836 1252
rect 535 1202 836 1218
rect 1051 1294 1091 1757
rect 1179 1827 1219 2156
rect 1179 1793 1182 1827
rect 1216 1793 1219 1827
rect 1179 1755 1219 1793
rect 1179 1721 1182 1755
rect 1216 1721 1219 1755
rect 1179 1705 1219 1721
rect 1277 1827 1317 1879
rect 1277 1793 1280 1827
rect 1314 1793 1317 1827
rect 1277 1755 1317 1793
rect 1277 1721 1280 1755
rect 1314 1721 1317 1755
rect 1277 1294 1317 1721
rect 1711 1863 1751 1879
rect 1711 1829 1714 1863
rect 1748 1829 1751 1863
rect 1711 1791 1751 1829
rect 1711 1757 1714 1791
rect 1748 1757 1751 1791
rect 1711 1294 1751 1757
rect 1839 1863 1879 2156
rect 1839 1829 1842 1863
rect 1876 1829 1879 1863
rect 1839 1791 1879 1829
rect 1839 1757 1842 1791
rect 1876 1757 1879 1791
rect 1839 1741 1879 1757
rect 1937 1863 1977 1879
rect 1937 1829 1940 1863
rect 1974 1829 1977 1863
rect 1937 1791 1977 1829
rect 1937 1757 1940 1791
rect 1974 1757 1977 1791
rect 1051 1278 1173 1294
rect 1051 1244 1135 1278
rect 1169 1244 1173 1278
rect 1051 1206 1173 1244
rect 309 425 349 1156
rect 535 880 575 1202
rect 1051 1172 1135 1206
rect 1169 1172 1173 1206
rect 1051 1156 1173 1172
rect 1277 1278 1833 1294
rect 1277 1244 1795 1278
rect 1829 1244 1833 1278
rect 1277 1206 1833 1244
rect 1277 1172 1795 1206
rect 1829 1172 1833 1206
rect 1277 1156 1833 1172
rect 449 840 575 880
rect 747 1139 787 1155
rect 747 1105 750 1139
rect 784 1105 787 1139
rect 747 1067 787 1105
rect 747 1033 750 1067
rect 784 1033 787 1067
rect 747 995 787 1033
rect 747 961 750 995
rect 784 961 787 995
rect 449 470 489 840
rect 747 800 787 961
rect 551 760 787 800
rect 551 705 591 760
rect 551 671 554 705
rect 588 671 591 705
rect 551 633 591 671
rect 551 599 554 633
rect 588 599 591 633
rect 551 583 591 599
rect 649 705 689 721
rect 649 671 652 705
rect 686 671 689 705
rect 649 633 689 671
rect 649 599 652 633
rect 686 599 689 633
rect 649 522 689 599
rect 747 705 787 760
rect 747 671 750 705
rect 784 671 787 705
rect 747 633 787 671
rect 747 599 750 633
rect 784 599 787 633
rect 747 583 787 599
rect 845 1139 885 1155
rect 845 1105 848 1139
rect 882 1105 885 1139
rect 845 1067 885 1105
rect 845 1033 848 1067
rect 882 1033 885 1067
rect 845 995 885 1033
rect 845 961 848 995
rect 882 961 885 995
rect 845 705 885 961
rect 845 671 848 705
rect 882 671 885 705
rect 845 633 885 671
rect 845 599 848 633
rect 882 599 885 633
rect 845 522 885 599
rect 943 1139 983 1155
rect 943 1105 946 1139
rect 980 1105 983 1139
rect 943 1067 983 1105
rect 943 1033 946 1067
rect 980 1033 983 1067
rect 943 995 983 1033
rect 943 961 946 995
rect 980 961 983 995
rect 943 800 983 961
rect 943 760 1179 800
rect 943 705 983 760
rect 943 671 946 705
rect 980 671 983 705
rect 943 633 983 671
rect 943 599 946 633
rect 980 599 983 633
rect 943 583 983 599
rect 1041 705 1081 721
rect 1041 671 1044 705
rect 1078 671 1081 705
rect 1041 633 1081 671
rect 1041 599 1044 633
rect 1078 599 1081 633
rect 1041 522 1081 599
rect 1139 705 1179 760
rect 1139 671 1142 705
rect 1176 671 1179 705
rect 1139 633 1179 671
rect 1139 599 1142 633
rect 1176 599 1179 633
rect 1139 583 1179 599
rect 649 519 1239 522
rect 649 485 1189 519
rect 1223 485 1239 519
rect 649 482 1239 485
rect 449 430 575 470
rect 309 391 312 425
rect 346 391 349 425
rect 309 353 349 391
rect 309 319 312 353
rect 346 319 349 353
rect 309 303 349 319
rect 437 367 477 383
rect 437 333 440 367
rect 474 333 477 367
rect 437 20 477 333
rect 535 367 575 430
rect 535 333 538 367
rect 572 333 575 367
rect 535 303 575 333
rect 1051 425 1091 482
rect 1051 391 1054 425
rect 1088 391 1091 425
rect 1051 353 1091 391
rect 1051 319 1054 353
rect 1088 319 1091 353
rect 1051 303 1091 319
rect 1179 367 1219 383
rect 1179 333 1182 367
rect 1216 333 1219 367
rect 1179 20 1219 333
rect 1277 367 1317 1156
rect 1277 333 1280 367
rect 1314 333 1317 367
rect 1277 303 1317 333
rect 1711 425 1751 1156
rect 1711 391 1714 425
rect 1748 391 1751 425
rect 1711 353 1751 391
rect 1711 319 1714 353
rect 1748 319 1751 353
rect 1711 303 1751 319
rect 1839 425 1879 441
rect 1839 391 1842 425
rect 1876 391 1879 425
rect 1839 353 1879 391
rect 1839 319 1842 353
rect 1876 319 1879 353
rect 1839 20 1879 319
rect 1937 425 1977 1757
rect 1937 391 1940 425
rect 1974 391 1977 425
rect 1937 353 1977 391
rect 1937 319 1940 353
rect 1974 319 1977 353
rect 1937 303 1977 319
rect 0 17 2300 20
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2300 17
rect 0 -20 2300 -17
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
rect 1225 2159 1259 2193
rect 1317 2159 1351 2193
rect 1409 2159 1443 2193
rect 1501 2159 1535 2193
rect 1593 2159 1627 2193
rect 1685 2159 1719 2193
rect 1777 2159 1811 2193
rect 1869 2159 1903 2193
rect 1961 2159 1995 2193
rect 2053 2159 2087 2193
rect 2145 2159 2179 2193
rect 2237 2159 2271 2193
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
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
<< metal1 >>
rect 0 2193 2300 2224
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
rect 1167 2159 1225 2193
rect 1259 2159 1317 2193
rect 1351 2159 1409 2193
rect 1443 2159 1501 2193
rect 1535 2159 1593 2193
rect 1627 2159 1685 2193
rect 1719 2159 1777 2193
rect 1811 2159 1869 2193
rect 1903 2159 1961 2193
rect 1995 2159 2053 2193
rect 2087 2159 2145 2193
rect 2179 2159 2237 2193
rect 2271 2159 2300 2193
rect 0 2128 2300 2159
rect 0 17 2300 48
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
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2300 17
rect 0 -48 2300 -17
<< labels >>
rlabel locali 747 800 787 880 0 A0
port 1 nsew signal input
rlabel locali 943 800 983 880 0 A1
port 2 nsew signal input
rlabel locali 309 800 349 880 0 S
port 3 nsew signal input
rlabel locali 1937 800 1977 880 0 X
port 4 nsew signal output
rlabel metal1 0 2128 2300 2224 0 VPWR
port 5 nsew power bidirectional
rlabel metal1 0 -48 2300 48 0 VGND
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2300 2176
string generator cells/tg_mux2_1/tg_mux2_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
