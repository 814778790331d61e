magic
tech sky130A
magscale 1 2
timestamp 1797757556
<< checkpaint >>
rect -1044 1261 3404 1788
rect -1260 -1044 3404 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 2392 744
<< nwell >>
rect 238 1660 634 1960
rect 898 1660 1294 1960
rect 1702 1660 2098 1960
rect -90 528 2482 834
rect -90 216 216 528
rect 680 216 876 528
rect 1340 216 1680 528
rect 2144 216 2482 528
rect -90 -90 2482 216
<< pwell >>
rect 216 216 680 528
rect 876 216 1340 528
rect 1680 216 2144 528
<< pmos >>
rect 489 1710 523 1838
rect 1149 1710 1183 1838
rect 1953 1710 1987 1910
rect 1325 568 1359 736
rect 1423 568 1457 736
rect 1521 568 1555 736
rect 1619 568 1653 736
rect 1717 568 1751 736
rect 1815 568 1849 736
<< nmoslvt >>
rect 1521 924 1555 1176
rect 1619 924 1653 1176
rect 489 308 523 392
rect 1149 308 1183 392
rect 1953 308 1987 436
<< ndiff >>
rect 1460 1139 1521 1176
rect 1460 1105 1472 1139
rect 1506 1105 1521 1139
rect 1460 1067 1521 1105
rect 1460 1033 1472 1067
rect 1506 1033 1521 1067
rect 1460 995 1521 1033
rect 1460 961 1472 995
rect 1506 961 1521 995
rect 1460 924 1521 961
rect 1555 1139 1619 1176
rect 1555 1105 1570 1139
rect 1604 1105 1619 1139
rect 1555 1067 1619 1105
rect 1555 1033 1570 1067
rect 1604 1033 1619 1067
rect 1555 995 1619 1033
rect 1555 961 1570 995
rect 1604 961 1619 995
rect 1555 924 1619 961
rect 1653 1139 1714 1176
rect 1653 1105 1668 1139
rect 1702 1105 1714 1139
rect 1653 1067 1714 1105
rect 1653 1033 1668 1067
rect 1702 1033 1714 1067
rect 1653 995 1714 1033
rect 1653 961 1668 995
rect 1702 961 1714 995
rect 1653 924 1714 961
rect 428 367 489 392
rect 428 333 440 367
rect 474 333 489 367
rect 428 308 489 333
rect 523 367 584 392
rect 523 333 538 367
rect 572 333 584 367
rect 523 308 584 333
rect 1088 367 1149 392
rect 1088 333 1100 367
rect 1134 333 1149 367
rect 1088 308 1149 333
rect 1183 367 1244 392
rect 1183 333 1198 367
rect 1232 333 1244 367
rect 1183 308 1244 333
rect 1892 425 1953 436
rect 1892 391 1904 425
rect 1938 391 1953 425
rect 1892 353 1953 391
rect 1892 319 1904 353
rect 1938 319 1953 353
rect 1892 308 1953 319
rect 1987 425 2048 436
rect 1987 391 2002 425
rect 2036 391 2048 425
rect 1987 353 2048 391
rect 1987 319 2002 353
rect 2036 319 2048 353
rect 1987 308 2048 319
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
rect 1088 1827 1149 1838
rect 1088 1793 1100 1827
rect 1134 1793 1149 1827
rect 1088 1755 1149 1793
rect 523 1710 584 1721
rect 1088 1721 1100 1755
rect 1134 1721 1149 1755
rect 1088 1710 1149 1721
rect 1183 1827 1244 1838
rect 1183 1793 1198 1827
rect 1232 1793 1244 1827
rect 1183 1755 1244 1793
rect 1183 1721 1198 1755
rect 1232 1721 1244 1755
rect 1892 1863 1953 1910
rect 1892 1829 1904 1863
rect 1938 1829 1953 1863
rect 1892 1791 1953 1829
rect 1892 1757 1904 1791
rect 1938 1757 1953 1791
rect 1183 1710 1244 1721
rect 1892 1710 1953 1757
rect 1987 1863 2048 1910
rect 1987 1829 2002 1863
rect 2036 1829 2048 1863
rect 1987 1791 2048 1829
rect 1987 1757 2002 1791
rect 2036 1757 2048 1791
rect 1987 1710 2048 1757
rect 1264 705 1325 736
rect 1264 671 1276 705
rect 1310 671 1325 705
rect 1264 633 1325 671
rect 1264 599 1276 633
rect 1310 599 1325 633
rect 1264 568 1325 599
rect 1359 705 1423 736
rect 1359 671 1374 705
rect 1408 671 1423 705
rect 1359 633 1423 671
rect 1359 599 1374 633
rect 1408 599 1423 633
rect 1359 568 1423 599
rect 1457 705 1521 736
rect 1457 671 1472 705
rect 1506 671 1521 705
rect 1457 633 1521 671
rect 1457 599 1472 633
rect 1506 599 1521 633
rect 1457 568 1521 599
rect 1555 705 1619 736
rect 1555 671 1570 705
rect 1604 671 1619 705
rect 1555 633 1619 671
rect 1555 599 1570 633
rect 1604 599 1619 633
rect 1555 568 1619 599
rect 1653 705 1717 736
rect 1653 671 1668 705
rect 1702 671 1717 705
rect 1653 633 1717 671
rect 1653 599 1668 633
rect 1702 599 1717 633
rect 1653 568 1717 599
rect 1751 705 1815 736
rect 1751 671 1766 705
rect 1800 671 1815 705
rect 1751 633 1815 671
rect 1751 599 1766 633
rect 1800 599 1815 633
rect 1751 568 1815 599
rect 1849 705 1910 736
rect 1849 671 1864 705
rect 1898 671 1910 705
rect 1849 633 1910 671
rect 1849 599 1864 633
rect 1898 599 1910 633
rect 1849 568 1910 599
<< ndiffc >>
rect 1472 1105 1506 1139
rect 1472 1033 1506 1067
rect 1472 961 1506 995
rect 1570 1105 1604 1139
rect 1570 1033 1604 1067
rect 1570 961 1604 995
rect 1668 1105 1702 1139
rect 1668 1033 1702 1067
rect 1668 961 1702 995
rect 440 333 474 367
rect 538 333 572 367
rect 1100 333 1134 367
rect 1198 333 1232 367
rect 1904 391 1938 425
rect 1904 319 1938 353
rect 2002 391 2036 425
rect 2002 319 2036 353
<< pdiffc >>
rect 440 1793 474 1827
rect 440 1721 474 1755
rect 538 1793 572 1827
rect 538 1721 572 1755
rect 1100 1793 1134 1827
rect 1100 1721 1134 1755
rect 1198 1793 1232 1827
rect 1198 1721 1232 1755
rect 1904 1829 1938 1863
rect 1904 1757 1938 1791
rect 2002 1829 2036 1863
rect 2002 1757 2036 1791
rect 1276 671 1310 705
rect 1276 599 1310 633
rect 1374 671 1408 705
rect 1374 599 1408 633
rect 1472 671 1506 705
rect 1472 599 1506 633
rect 1570 671 1604 705
rect 1570 599 1604 633
rect 1668 671 1702 705
rect 1668 599 1702 633
rect 1766 671 1800 705
rect 1766 599 1800 633
rect 1864 671 1898 705
rect 1864 599 1898 633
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
rect 948 425 1030 449
rect 288 353 370 391
rect 288 319 312 353
rect 346 319 370 353
rect 288 295 370 319
rect 948 391 972 425
rect 1006 391 1030 425
rect 1752 425 1834 449
rect 948 353 1030 391
rect 948 319 972 353
rect 1006 319 1030 353
rect 948 295 1030 319
rect 1752 391 1776 425
rect 1810 391 1834 425
rect 1752 353 1834 391
rect 1752 319 1776 353
rect 1810 319 1834 353
rect 1752 295 1834 319
<< nsubdiff >>
rect 288 1863 370 1887
rect 288 1829 312 1863
rect 346 1829 370 1863
rect 948 1863 1030 1887
rect 288 1791 370 1829
rect 288 1757 312 1791
rect 346 1757 370 1791
rect 288 1733 370 1757
rect 948 1829 972 1863
rect 1006 1829 1030 1863
rect 1752 1863 1834 1887
rect 948 1791 1030 1829
rect 948 1757 972 1791
rect 1006 1757 1030 1791
rect 948 1733 1030 1757
rect 1752 1829 1776 1863
rect 1810 1829 1834 1863
rect 1752 1791 1834 1829
rect 1752 1757 1776 1791
rect 1810 1757 1834 1791
rect 1752 1733 1834 1757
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
rect 972 391 1006 425
rect 972 319 1006 353
rect 1776 391 1810 425
rect 1776 319 1810 353
<< nsubdiffcont >>
rect 312 1829 346 1863
rect 312 1757 346 1791
rect 972 1829 1006 1863
rect 972 1757 1006 1791
rect 1776 1829 1810 1863
rect 1776 1757 1810 1791
rect 193 676 227 710
rect 193 604 227 638
<< poly >>
rect 1658 2036 1712 2052
rect 1658 2002 1668 2036
rect 1702 2002 1712 2036
rect 1658 1964 1712 2002
rect 1658 1948 1668 1964
rect 489 1930 1668 1948
rect 1702 1930 1712 1964
rect 489 1914 1712 1930
rect 489 1838 523 1914
rect 1953 1910 1987 1940
rect 1149 1838 1183 1868
rect 489 1294 523 1710
rect 1149 1420 1183 1710
rect 1149 1386 1653 1420
rect 1149 1294 1183 1386
rect 380 1278 523 1294
rect 380 1244 393 1278
rect 427 1244 523 1278
rect 380 1206 523 1244
rect 380 1172 393 1206
rect 427 1172 523 1206
rect 380 1156 523 1172
rect 1040 1278 1183 1294
rect 1040 1244 1053 1278
rect 1087 1244 1183 1278
rect 1040 1206 1183 1244
rect 1040 1172 1053 1206
rect 1087 1172 1183 1206
rect 1511 1324 1565 1340
rect 1511 1290 1521 1324
rect 1555 1290 1565 1324
rect 1511 1252 1565 1290
rect 1511 1218 1521 1252
rect 1555 1218 1565 1252
rect 1511 1202 1565 1218
rect 1521 1176 1555 1202
rect 1619 1176 1653 1386
rect 1953 1294 1987 1710
rect 1844 1278 1987 1294
rect 1844 1244 1857 1278
rect 1891 1244 1987 1278
rect 1844 1206 1987 1244
rect 1040 1156 1183 1172
rect 489 392 523 1156
rect 1149 474 1183 1156
rect 1844 1172 1857 1206
rect 1891 1172 1987 1206
rect 1844 1156 1987 1172
rect 1521 846 1555 924
rect 1619 894 1653 924
rect 1521 812 1849 846
rect 1325 736 1359 766
rect 1423 736 1457 766
rect 1521 736 1555 766
rect 1619 736 1653 812
rect 1717 736 1751 812
rect 1815 736 1849 812
rect 1325 474 1359 568
rect 1423 474 1457 568
rect 1521 474 1555 568
rect 1619 538 1653 568
rect 1717 538 1751 568
rect 1815 538 1849 568
rect 1953 529 1987 1156
rect 1895 519 1987 529
rect 1895 485 1911 519
rect 1945 485 1987 519
rect 1895 475 1987 485
rect 1149 440 1555 474
rect 1149 392 1183 440
rect 1953 436 1987 475
rect 489 278 523 308
rect 1149 278 1183 308
rect 1953 278 1987 308
rect 528 188 582 204
rect 528 154 538 188
rect 572 154 582 188
rect 528 116 582 154
rect 528 82 538 116
rect 572 100 582 116
rect 1266 188 1320 204
rect 1266 154 1276 188
rect 1310 154 1320 188
rect 1266 116 1320 154
rect 1266 100 1276 116
rect 572 82 1276 100
rect 1310 82 1320 116
rect 528 66 1320 82
<< polycont >>
rect 1668 2002 1702 2036
rect 1668 1930 1702 1964
rect 393 1244 427 1278
rect 393 1172 427 1206
rect 1053 1244 1087 1278
rect 1053 1172 1087 1206
rect 1521 1290 1555 1324
rect 1521 1218 1555 1252
rect 1857 1244 1891 1278
rect 1857 1172 1891 1206
rect 1911 485 1945 519
rect 538 154 572 188
rect 538 82 572 116
rect 1276 154 1310 188
rect 1276 82 1310 116
<< locali >>
rect 0 2193 2392 2196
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
rect 2271 2159 2329 2193
rect 2363 2159 2392 2193
rect 0 2156 2392 2159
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
rect 309 425 349 1156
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
rect 535 367 575 1721
rect 535 333 538 367
rect 572 333 575 367
rect 535 188 575 333
rect 969 1863 1009 1879
rect 969 1829 972 1863
rect 1006 1829 1009 1863
rect 969 1791 1009 1829
rect 969 1757 972 1791
rect 1006 1757 1009 1791
rect 969 1294 1009 1757
rect 1097 1827 1137 2156
rect 1665 2036 1705 2052
rect 1665 2002 1668 2036
rect 1702 2002 1705 2036
rect 1665 1964 1705 2002
rect 1665 1930 1668 1964
rect 1702 1930 1705 1964
rect 1097 1793 1100 1827
rect 1134 1793 1137 1827
rect 1097 1755 1137 1793
rect 1097 1721 1100 1755
rect 1134 1721 1137 1755
rect 1097 1705 1137 1721
rect 1195 1827 1235 1879
rect 1195 1793 1198 1827
rect 1232 1793 1235 1827
rect 1195 1755 1235 1793
rect 1195 1721 1198 1755
rect 1232 1721 1235 1755
rect 969 1278 1091 1294
rect 969 1244 1053 1278
rect 1087 1244 1091 1278
rect 969 1206 1091 1244
rect 969 1172 1053 1206
rect 1087 1172 1091 1206
rect 969 1156 1091 1172
rect 1195 1242 1235 1721
rect 1518 1324 1558 1340
rect 1518 1290 1521 1324
rect 1555 1290 1558 1324
rect 1518 1252 1558 1290
rect 1518 1242 1521 1252
rect 1195 1218 1521 1242
rect 1555 1218 1558 1252
rect 1195 1202 1558 1218
rect 969 425 1009 1156
rect 969 391 972 425
rect 1006 391 1009 425
rect 969 353 1009 391
rect 969 319 972 353
rect 1006 319 1009 353
rect 969 303 1009 319
rect 1097 367 1137 383
rect 1097 333 1100 367
rect 1134 333 1137 367
rect 535 154 538 188
rect 572 154 575 188
rect 535 116 575 154
rect 535 82 538 116
rect 572 82 575 116
rect 535 66 575 82
rect 1097 20 1137 333
rect 1195 367 1235 1202
rect 1469 1139 1509 1155
rect 1469 1105 1472 1139
rect 1506 1105 1509 1139
rect 1469 1067 1509 1105
rect 1469 1033 1472 1067
rect 1506 1033 1509 1067
rect 1469 995 1509 1033
rect 1469 961 1472 995
rect 1506 961 1509 995
rect 1469 800 1509 961
rect 1195 333 1198 367
rect 1232 333 1235 367
rect 1195 303 1235 333
rect 1273 760 1509 800
rect 1273 705 1313 760
rect 1273 671 1276 705
rect 1310 671 1313 705
rect 1273 633 1313 671
rect 1273 599 1276 633
rect 1310 599 1313 633
rect 1273 188 1313 599
rect 1371 705 1411 721
rect 1371 671 1374 705
rect 1408 671 1411 705
rect 1371 633 1411 671
rect 1371 599 1374 633
rect 1408 599 1411 633
rect 1371 522 1411 599
rect 1469 705 1509 760
rect 1469 671 1472 705
rect 1506 671 1509 705
rect 1469 633 1509 671
rect 1469 599 1472 633
rect 1506 599 1509 633
rect 1469 583 1509 599
rect 1567 1139 1607 1155
rect 1567 1105 1570 1139
rect 1604 1105 1607 1139
rect 1567 1067 1607 1105
rect 1567 1033 1570 1067
rect 1604 1033 1607 1067
rect 1567 995 1607 1033
rect 1567 961 1570 995
rect 1604 961 1607 995
rect 1567 705 1607 961
rect 1567 671 1570 705
rect 1604 671 1607 705
rect 1567 633 1607 671
rect 1567 599 1570 633
rect 1604 599 1607 633
rect 1567 522 1607 599
rect 1665 1139 1705 1930
rect 1773 1863 1813 1879
rect 1773 1829 1776 1863
rect 1810 1829 1813 1863
rect 1773 1791 1813 1829
rect 1773 1757 1776 1791
rect 1810 1757 1813 1791
rect 1773 1294 1813 1757
rect 1901 1863 1941 2156
rect 1901 1829 1904 1863
rect 1938 1829 1941 1863
rect 1901 1791 1941 1829
rect 1901 1757 1904 1791
rect 1938 1757 1941 1791
rect 1901 1741 1941 1757
rect 1999 1863 2039 1879
rect 1999 1829 2002 1863
rect 2036 1829 2039 1863
rect 1999 1791 2039 1829
rect 1999 1757 2002 1791
rect 2036 1757 2039 1791
rect 1773 1278 1895 1294
rect 1773 1244 1857 1278
rect 1891 1244 1895 1278
rect 1773 1206 1895 1244
rect 1773 1172 1857 1206
rect 1891 1172 1895 1206
rect 1773 1156 1895 1172
rect 1665 1105 1668 1139
rect 1702 1105 1705 1139
rect 1665 1067 1705 1105
rect 1665 1033 1668 1067
rect 1702 1033 1705 1067
rect 1665 995 1705 1033
rect 1665 961 1668 995
rect 1702 961 1705 995
rect 1665 800 1705 961
rect 1665 760 1901 800
rect 1665 705 1705 760
rect 1665 671 1668 705
rect 1702 671 1705 705
rect 1665 633 1705 671
rect 1665 599 1668 633
rect 1702 599 1705 633
rect 1665 583 1705 599
rect 1763 705 1803 721
rect 1763 671 1766 705
rect 1800 671 1803 705
rect 1763 633 1803 671
rect 1763 599 1766 633
rect 1800 599 1803 633
rect 1763 522 1803 599
rect 1861 705 1901 760
rect 1861 671 1864 705
rect 1898 671 1901 705
rect 1861 633 1901 671
rect 1861 599 1864 633
rect 1898 599 1901 633
rect 1861 583 1901 599
rect 1371 519 1961 522
rect 1371 485 1911 519
rect 1945 485 1961 519
rect 1371 482 1961 485
rect 1773 425 1813 482
rect 1773 391 1776 425
rect 1810 391 1813 425
rect 1773 353 1813 391
rect 1773 319 1776 353
rect 1810 319 1813 353
rect 1773 303 1813 319
rect 1901 425 1941 441
rect 1901 391 1904 425
rect 1938 391 1941 425
rect 1901 353 1941 391
rect 1901 319 1904 353
rect 1938 319 1941 353
rect 1273 154 1276 188
rect 1310 154 1313 188
rect 1273 116 1313 154
rect 1273 82 1276 116
rect 1310 82 1313 116
rect 1273 66 1313 82
rect 1901 20 1941 319
rect 1999 425 2039 1757
rect 1999 391 2002 425
rect 2036 391 2039 425
rect 1999 353 2039 391
rect 1999 319 2002 353
rect 2036 319 2039 353
rect 1999 303 2039 319
rect 0 17 2392 20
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
rect 2271 -17 2329 17
rect 2363 -17 2392 17
rect 0 -20 2392 -17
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
rect 2329 2159 2363 2193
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
rect 2329 -17 2363 17
<< metal1 >>
rect 0 2193 2392 2224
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
rect 2271 2159 2329 2193
rect 2363 2159 2392 2193
rect 0 2128 2392 2159
rect 0 17 2392 48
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
rect 2271 -17 2329 17
rect 2363 -17 2392 17
rect 0 -48 2392 -17
<< labels >>
rlabel locali 309 800 349 880 0 A
port 1 nsew signal input
rlabel locali 969 800 1009 880 0 B
port 2 nsew signal input
rlabel locali 1999 800 2039 880 0 X
port 3 nsew signal output
rlabel metal1 0 2128 2392 2224 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 2392 48 0 VGND
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2392 2176
string generator cells/tg_xor2_1/tg_xor2_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
