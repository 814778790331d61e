magic
tech sky130A
magscale 1 2
timestamp 1797810894
<< checkpaint >>
rect -1044 1261 6282 1788
rect -1260 -1044 6282 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 5244 744
<< nwell >>
rect 238 1660 586 1960
rect 850 1660 1626 1960
rect 1890 1660 2452 1928
rect 2716 1660 3064 2012
rect 3328 1660 3676 1960
rect 3940 1660 4388 2012
rect 4652 1660 5000 1960
rect -90 528 5334 834
rect -90 216 216 528
rect 608 216 828 528
rect 1648 216 1868 528
rect 2474 216 2694 528
rect 3086 216 3306 528
rect 3698 216 3918 528
rect 4410 216 4630 528
rect 5022 216 5334 528
rect -90 -90 5334 216
<< pwell >>
rect 216 216 608 528
rect 828 216 1648 528
rect 1868 216 2474 528
rect 2694 216 3086 528
rect 3306 216 3698 528
rect 3918 216 4410 528
rect 4630 216 5022 528
<< pmos >>
rect 441 1710 475 1910
rect 1053 1710 1087 1910
rect 1267 1710 1301 1878
rect 1481 1710 1515 1878
rect 2093 1710 2127 1878
rect 2307 1710 2341 1878
rect 2919 1710 2953 1962
rect 3531 1710 3565 1910
rect 4143 1710 4177 1910
rect 4243 1710 4277 1962
rect 4855 1710 4889 1910
<< nmoslvt >>
rect 441 308 475 436
rect 1053 308 1087 436
rect 1267 288 1301 456
rect 1481 288 1515 456
rect 2093 288 2127 456
rect 2307 288 2341 456
rect 2919 288 2953 456
rect 3531 308 3565 436
rect 4143 308 4177 436
rect 4243 288 4277 456
rect 4855 308 4889 436
<< ndiff >>
rect 380 425 441 436
rect 380 391 392 425
rect 426 391 441 425
rect 380 353 441 391
rect 380 319 392 353
rect 426 319 441 353
rect 380 308 441 319
rect 475 425 536 436
rect 475 391 490 425
rect 524 391 536 425
rect 475 353 536 391
rect 475 319 490 353
rect 524 319 536 353
rect 475 308 536 319
rect 992 425 1053 436
rect 992 391 1004 425
rect 1038 391 1053 425
rect 992 353 1053 391
rect 992 319 1004 353
rect 1038 319 1053 353
rect 992 308 1053 319
rect 1087 425 1148 436
rect 1087 391 1102 425
rect 1136 391 1148 425
rect 1087 353 1148 391
rect 1087 319 1102 353
rect 1136 319 1148 353
rect 1087 308 1148 319
rect 1206 425 1267 456
rect 1206 391 1218 425
rect 1252 391 1267 425
rect 1206 353 1267 391
rect 1206 319 1218 353
rect 1252 319 1267 353
rect 1206 288 1267 319
rect 1301 425 1362 456
rect 1301 391 1316 425
rect 1350 391 1362 425
rect 1301 353 1362 391
rect 1301 319 1316 353
rect 1350 319 1362 353
rect 1301 288 1362 319
rect 1420 425 1481 456
rect 1420 391 1432 425
rect 1466 391 1481 425
rect 1420 353 1481 391
rect 1420 319 1432 353
rect 1466 319 1481 353
rect 1420 288 1481 319
rect 1515 425 1576 456
rect 1515 391 1530 425
rect 1564 391 1576 425
rect 1515 353 1576 391
rect 1515 319 1530 353
rect 1564 319 1576 353
rect 1515 288 1576 319
rect 2032 425 2093 456
rect 2032 391 2044 425
rect 2078 391 2093 425
rect 2032 353 2093 391
rect 2032 319 2044 353
rect 2078 319 2093 353
rect 2032 288 2093 319
rect 2127 425 2188 456
rect 2127 391 2142 425
rect 2176 391 2188 425
rect 2127 353 2188 391
rect 2127 319 2142 353
rect 2176 319 2188 353
rect 2127 288 2188 319
rect 2246 425 2307 456
rect 2246 391 2258 425
rect 2292 391 2307 425
rect 2246 353 2307 391
rect 2246 319 2258 353
rect 2292 319 2307 353
rect 2246 288 2307 319
rect 2341 425 2402 456
rect 2341 391 2356 425
rect 2390 391 2402 425
rect 2341 353 2402 391
rect 2341 319 2356 353
rect 2390 319 2402 353
rect 2341 288 2402 319
rect 2858 425 2919 456
rect 2858 391 2870 425
rect 2904 391 2919 425
rect 2858 353 2919 391
rect 2858 319 2870 353
rect 2904 319 2919 353
rect 2858 288 2919 319
rect 2953 425 3014 456
rect 2953 391 2968 425
rect 3002 391 3014 425
rect 2953 353 3014 391
rect 2953 319 2968 353
rect 3002 319 3014 353
rect 2953 288 3014 319
rect 3470 425 3531 436
rect 3470 391 3482 425
rect 3516 391 3531 425
rect 3470 353 3531 391
rect 3470 319 3482 353
rect 3516 319 3531 353
rect 3470 308 3531 319
rect 3565 425 3626 436
rect 3565 391 3580 425
rect 3614 391 3626 425
rect 3565 353 3626 391
rect 3565 319 3580 353
rect 3614 319 3626 353
rect 3565 308 3626 319
rect 4193 436 4243 456
rect 4082 425 4143 436
rect 4082 391 4094 425
rect 4128 391 4143 425
rect 4082 353 4143 391
rect 4082 319 4094 353
rect 4128 319 4143 353
rect 4082 308 4143 319
rect 4177 425 4243 436
rect 4177 391 4193 425
rect 4227 391 4243 425
rect 4177 353 4243 391
rect 4177 319 4193 353
rect 4227 319 4243 353
rect 4177 308 4243 319
rect 4193 288 4243 308
rect 4277 425 4338 456
rect 4277 391 4292 425
rect 4326 391 4338 425
rect 4277 353 4338 391
rect 4277 319 4292 353
rect 4326 319 4338 353
rect 4277 288 4338 319
rect 4794 425 4855 436
rect 4794 391 4806 425
rect 4840 391 4855 425
rect 4794 353 4855 391
rect 4794 319 4806 353
rect 4840 319 4855 353
rect 4794 308 4855 319
rect 4889 425 4950 436
rect 4889 391 4904 425
rect 4938 391 4950 425
rect 4889 353 4950 391
rect 4889 319 4904 353
rect 4938 319 4950 353
rect 4889 308 4950 319
<< pdiff >>
rect 380 1863 441 1910
rect 380 1829 392 1863
rect 426 1829 441 1863
rect 380 1791 441 1829
rect 380 1757 392 1791
rect 426 1757 441 1791
rect 380 1710 441 1757
rect 475 1863 536 1910
rect 475 1829 490 1863
rect 524 1829 536 1863
rect 475 1791 536 1829
rect 475 1757 490 1791
rect 524 1757 536 1791
rect 475 1710 536 1757
rect 992 1863 1053 1910
rect 992 1829 1004 1863
rect 1038 1829 1053 1863
rect 992 1791 1053 1829
rect 992 1757 1004 1791
rect 1038 1757 1053 1791
rect 992 1710 1053 1757
rect 1087 1863 1148 1910
rect 2858 1889 2919 1962
rect 1087 1829 1102 1863
rect 1136 1829 1148 1863
rect 1087 1791 1148 1829
rect 1087 1757 1102 1791
rect 1136 1757 1148 1791
rect 1087 1710 1148 1757
rect 1206 1847 1267 1878
rect 1206 1813 1218 1847
rect 1252 1813 1267 1847
rect 1206 1775 1267 1813
rect 1206 1741 1218 1775
rect 1252 1741 1267 1775
rect 1206 1710 1267 1741
rect 1301 1847 1362 1878
rect 1301 1813 1316 1847
rect 1350 1813 1362 1847
rect 1301 1775 1362 1813
rect 1301 1741 1316 1775
rect 1350 1741 1362 1775
rect 1301 1710 1362 1741
rect 1420 1847 1481 1878
rect 1420 1813 1432 1847
rect 1466 1813 1481 1847
rect 1420 1775 1481 1813
rect 1420 1741 1432 1775
rect 1466 1741 1481 1775
rect 1420 1710 1481 1741
rect 1515 1847 1576 1878
rect 1515 1813 1530 1847
rect 1564 1813 1576 1847
rect 1515 1775 1576 1813
rect 1515 1741 1530 1775
rect 1564 1741 1576 1775
rect 1515 1710 1576 1741
rect 2032 1847 2093 1878
rect 2032 1813 2044 1847
rect 2078 1813 2093 1847
rect 2032 1775 2093 1813
rect 2032 1741 2044 1775
rect 2078 1741 2093 1775
rect 2032 1710 2093 1741
rect 2127 1847 2188 1878
rect 2127 1813 2142 1847
rect 2176 1813 2188 1847
rect 2127 1775 2188 1813
rect 2127 1741 2142 1775
rect 2176 1741 2188 1775
rect 2127 1710 2188 1741
rect 2246 1847 2307 1878
rect 2246 1813 2258 1847
rect 2292 1813 2307 1847
rect 2246 1775 2307 1813
rect 2246 1741 2258 1775
rect 2292 1741 2307 1775
rect 2246 1710 2307 1741
rect 2341 1847 2402 1878
rect 2341 1813 2356 1847
rect 2390 1813 2402 1847
rect 2341 1775 2402 1813
rect 2341 1741 2356 1775
rect 2390 1741 2402 1775
rect 2341 1710 2402 1741
rect 2858 1855 2870 1889
rect 2904 1855 2919 1889
rect 2858 1817 2919 1855
rect 2858 1783 2870 1817
rect 2904 1783 2919 1817
rect 2858 1710 2919 1783
rect 2953 1889 3014 1962
rect 4193 1910 4243 1962
rect 2953 1855 2968 1889
rect 3002 1855 3014 1889
rect 2953 1817 3014 1855
rect 2953 1783 2968 1817
rect 3002 1783 3014 1817
rect 2953 1710 3014 1783
rect 3470 1863 3531 1910
rect 3470 1829 3482 1863
rect 3516 1829 3531 1863
rect 3470 1791 3531 1829
rect 3470 1757 3482 1791
rect 3516 1757 3531 1791
rect 3470 1710 3531 1757
rect 3565 1863 3626 1910
rect 3565 1829 3580 1863
rect 3614 1829 3626 1863
rect 3565 1791 3626 1829
rect 3565 1757 3580 1791
rect 3614 1757 3626 1791
rect 3565 1710 3626 1757
rect 4082 1863 4143 1910
rect 4082 1829 4094 1863
rect 4128 1829 4143 1863
rect 4082 1791 4143 1829
rect 4082 1757 4094 1791
rect 4128 1757 4143 1791
rect 4082 1710 4143 1757
rect 4177 1863 4243 1910
rect 4177 1829 4193 1863
rect 4227 1829 4243 1863
rect 4177 1791 4243 1829
rect 4177 1757 4193 1791
rect 4227 1757 4243 1791
rect 4177 1710 4243 1757
rect 4277 1889 4338 1962
rect 4277 1855 4292 1889
rect 4326 1855 4338 1889
rect 4277 1817 4338 1855
rect 4277 1783 4292 1817
rect 4326 1783 4338 1817
rect 4277 1710 4338 1783
rect 4794 1863 4855 1910
rect 4794 1829 4806 1863
rect 4840 1829 4855 1863
rect 4794 1791 4855 1829
rect 4794 1757 4806 1791
rect 4840 1757 4855 1791
rect 4794 1710 4855 1757
rect 4889 1863 4950 1910
rect 4889 1829 4904 1863
rect 4938 1829 4950 1863
rect 4889 1791 4950 1829
rect 4889 1757 4904 1791
rect 4938 1757 4950 1791
rect 4889 1710 4950 1757
<< ndiffc >>
rect 392 391 426 425
rect 392 319 426 353
rect 490 391 524 425
rect 490 319 524 353
rect 1004 391 1038 425
rect 1004 319 1038 353
rect 1102 391 1136 425
rect 1102 319 1136 353
rect 1218 391 1252 425
rect 1218 319 1252 353
rect 1316 391 1350 425
rect 1316 319 1350 353
rect 1432 391 1466 425
rect 1432 319 1466 353
rect 1530 391 1564 425
rect 1530 319 1564 353
rect 2044 391 2078 425
rect 2044 319 2078 353
rect 2142 391 2176 425
rect 2142 319 2176 353
rect 2258 391 2292 425
rect 2258 319 2292 353
rect 2356 391 2390 425
rect 2356 319 2390 353
rect 2870 391 2904 425
rect 2870 319 2904 353
rect 2968 391 3002 425
rect 2968 319 3002 353
rect 3482 391 3516 425
rect 3482 319 3516 353
rect 3580 391 3614 425
rect 3580 319 3614 353
rect 4094 391 4128 425
rect 4094 319 4128 353
rect 4193 391 4227 425
rect 4193 319 4227 353
rect 4292 391 4326 425
rect 4292 319 4326 353
rect 4806 391 4840 425
rect 4806 319 4840 353
rect 4904 391 4938 425
rect 4904 319 4938 353
<< pdiffc >>
rect 392 1829 426 1863
rect 392 1757 426 1791
rect 490 1829 524 1863
rect 490 1757 524 1791
rect 1004 1829 1038 1863
rect 1004 1757 1038 1791
rect 1102 1829 1136 1863
rect 1102 1757 1136 1791
rect 1218 1813 1252 1847
rect 1218 1741 1252 1775
rect 1316 1813 1350 1847
rect 1316 1741 1350 1775
rect 1432 1813 1466 1847
rect 1432 1741 1466 1775
rect 1530 1813 1564 1847
rect 1530 1741 1564 1775
rect 2044 1813 2078 1847
rect 2044 1741 2078 1775
rect 2142 1813 2176 1847
rect 2142 1741 2176 1775
rect 2258 1813 2292 1847
rect 2258 1741 2292 1775
rect 2356 1813 2390 1847
rect 2356 1741 2390 1775
rect 2870 1855 2904 1889
rect 2870 1783 2904 1817
rect 2968 1855 3002 1889
rect 2968 1783 3002 1817
rect 3482 1829 3516 1863
rect 3482 1757 3516 1791
rect 3580 1829 3614 1863
rect 3580 1757 3614 1791
rect 4094 1829 4128 1863
rect 4094 1757 4128 1791
rect 4193 1829 4227 1863
rect 4193 1757 4227 1791
rect 4292 1855 4326 1889
rect 4292 1783 4326 1817
rect 4806 1829 4840 1863
rect 4806 1757 4840 1791
rect 4904 1829 4938 1863
rect 4904 1757 4938 1791
<< psubdiff >>
rect 70 1130 152 1154
rect 70 1096 94 1130
rect 128 1096 152 1130
rect 70 1058 152 1096
rect 70 1024 94 1058
rect 128 1024 152 1058
rect 70 1000 152 1024
rect 288 425 322 449
rect 288 353 322 391
rect 288 295 322 319
rect 900 425 934 449
rect 900 353 934 391
rect 900 295 934 319
rect 1940 425 1974 449
rect 1940 353 1974 391
rect 1940 295 1974 319
rect 2766 425 2800 449
rect 2766 353 2800 391
rect 2766 295 2800 319
rect 3378 425 3412 449
rect 3378 353 3412 391
rect 3378 295 3412 319
rect 3990 425 4024 449
rect 3990 353 4024 391
rect 3990 295 4024 319
rect 4702 425 4736 449
rect 4702 353 4736 391
rect 4702 295 4736 319
<< nsubdiff >>
rect 288 1840 322 1864
rect 288 1768 322 1806
rect 288 1710 322 1734
rect 900 1840 934 1864
rect 900 1768 934 1806
rect 900 1710 934 1734
rect 1940 1840 1974 1864
rect 1940 1768 1974 1806
rect 1940 1710 1974 1734
rect 2766 1840 2800 1864
rect 2766 1768 2800 1806
rect 2766 1710 2800 1734
rect 3378 1840 3412 1864
rect 3378 1768 3412 1806
rect 3378 1710 3412 1734
rect 3990 1840 4024 1864
rect 3990 1768 4024 1806
rect 3990 1710 4024 1734
rect 4702 1840 4736 1864
rect 4702 1768 4736 1806
rect 4702 1710 4736 1734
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
rect 288 391 322 425
rect 288 319 322 353
rect 900 391 934 425
rect 900 319 934 353
rect 1940 391 1974 425
rect 1940 319 1974 353
rect 2766 391 2800 425
rect 2766 319 2800 353
rect 3378 391 3412 425
rect 3378 319 3412 353
rect 3990 391 4024 425
rect 3990 319 4024 353
rect 4702 391 4736 425
rect 4702 319 4736 353
<< nsubdiffcont >>
rect 288 1806 322 1840
rect 288 1734 322 1768
rect 900 1806 934 1840
rect 900 1734 934 1768
rect 1940 1806 1974 1840
rect 1940 1734 1974 1768
rect 2766 1806 2800 1840
rect 2766 1734 2800 1768
rect 3378 1806 3412 1840
rect 3378 1734 3412 1768
rect 3990 1806 4024 1840
rect 3990 1734 4024 1768
rect 4702 1806 4736 1840
rect 4702 1734 4736 1768
rect 193 676 227 710
rect 193 604 227 638
<< poly >>
rect 2919 1962 2953 1992
rect 4243 1962 4277 1992
rect 441 1910 475 1940
rect 1053 1910 1087 1940
rect 1267 1878 1301 1908
rect 1481 1878 1515 1908
rect 2093 1878 2127 1908
rect 2307 1878 2341 1908
rect 3531 1910 3565 1940
rect 4143 1910 4177 1940
rect 4855 1910 4889 1940
rect 441 1294 475 1710
rect 1053 1680 1087 1710
rect 1267 1680 1301 1710
rect 1481 1680 1515 1710
rect 2093 1680 2127 1710
rect 2307 1680 2341 1710
rect 2919 1680 2953 1710
rect 3531 1680 3565 1710
rect 4143 1680 4177 1710
rect 4243 1680 4277 1710
rect 4855 1680 4889 1710
rect 890 1664 1515 1680
rect 890 1630 900 1664
rect 934 1646 1515 1664
rect 1930 1664 2341 1680
rect 934 1630 944 1646
rect 890 1592 944 1630
rect 890 1558 900 1592
rect 934 1558 944 1592
rect 890 1542 944 1558
rect 1930 1630 1940 1664
rect 1974 1646 2341 1664
rect 2756 1664 2953 1680
rect 1974 1630 1984 1646
rect 1930 1592 1984 1630
rect 1930 1558 1940 1592
rect 1974 1558 1984 1592
rect 1930 1542 1984 1558
rect 2756 1630 2766 1664
rect 2800 1646 2953 1664
rect 3368 1664 3565 1680
rect 2800 1630 2810 1646
rect 2756 1592 2810 1630
rect 2756 1558 2766 1592
rect 2800 1558 2810 1592
rect 2756 1542 2810 1558
rect 3368 1630 3378 1664
rect 3412 1646 3565 1664
rect 3980 1664 4277 1680
rect 3412 1630 3422 1646
rect 3368 1592 3422 1630
rect 3368 1558 3378 1592
rect 3412 1558 3422 1592
rect 3368 1542 3422 1558
rect 3980 1630 3990 1664
rect 4024 1646 4277 1664
rect 4692 1664 4889 1680
rect 4024 1630 4034 1646
rect 3980 1592 4034 1630
rect 3980 1558 3990 1592
rect 4024 1558 4034 1592
rect 3980 1542 4034 1558
rect 4692 1630 4702 1664
rect 4736 1646 4889 1664
rect 4736 1630 4746 1646
rect 4692 1592 4746 1630
rect 4692 1558 4702 1592
rect 4736 1558 4746 1592
rect 4692 1542 4746 1558
rect 356 1278 475 1294
rect 356 1244 369 1278
rect 403 1244 475 1278
rect 1422 1390 1476 1406
rect 1422 1356 1432 1390
rect 1466 1356 1476 1390
rect 1422 1354 1476 1356
rect 1767 1390 1821 1406
rect 1767 1356 1777 1390
rect 1811 1356 1821 1390
rect 1767 1354 1821 1356
rect 1422 1320 1821 1354
rect 1422 1318 1476 1320
rect 1422 1284 1432 1318
rect 1466 1284 1476 1318
rect 1422 1268 1476 1284
rect 1767 1318 1821 1320
rect 1767 1284 1777 1318
rect 1811 1284 1821 1318
rect 1767 1268 1821 1284
rect 2346 1390 2400 1406
rect 2346 1356 2356 1390
rect 2390 1356 2400 1390
rect 2346 1354 2400 1356
rect 3980 1390 4034 1406
rect 3980 1356 3990 1390
rect 4024 1356 4034 1390
rect 3980 1354 4034 1356
rect 2346 1320 4034 1354
rect 2346 1318 2400 1320
rect 2346 1284 2356 1318
rect 2390 1284 2400 1318
rect 2346 1268 2400 1284
rect 3980 1318 4034 1320
rect 3980 1284 3990 1318
rect 4024 1284 4034 1318
rect 3980 1268 4034 1284
rect 356 1206 475 1244
rect 356 1172 369 1206
rect 403 1172 475 1206
rect 356 1156 475 1172
rect 441 436 475 1156
rect 1092 1230 1146 1246
rect 1092 1196 1102 1230
rect 1136 1196 1146 1230
rect 1092 1194 1146 1196
rect 1930 1230 1984 1246
rect 1930 1196 1940 1230
rect 1974 1196 1984 1230
rect 1930 1194 1984 1196
rect 1092 1160 1984 1194
rect 1092 1158 1146 1160
rect 1092 1124 1102 1158
rect 1136 1124 1146 1158
rect 1092 1108 1146 1124
rect 1930 1158 1984 1160
rect 1930 1124 1940 1158
rect 1974 1124 1984 1158
rect 1930 1108 1984 1124
rect 1422 1070 1476 1086
rect 1422 1036 1432 1070
rect 1466 1036 1476 1070
rect 1422 1034 1476 1036
rect 2248 1070 2302 1086
rect 2248 1036 2258 1070
rect 2292 1036 2302 1070
rect 2248 1034 2302 1036
rect 4894 1070 4948 1086
rect 4894 1036 4904 1070
rect 4938 1036 4948 1070
rect 4894 1034 4948 1036
rect 1422 1000 4948 1034
rect 1422 998 1476 1000
rect 1422 964 1432 998
rect 1466 964 1476 998
rect 1422 948 1476 964
rect 2248 998 2302 1000
rect 2248 964 2258 998
rect 2292 964 2302 998
rect 2248 948 2302 964
rect 4894 998 4948 1000
rect 4894 964 4904 998
rect 4938 964 4948 998
rect 4894 948 4948 964
rect 1306 910 1360 926
rect 1306 876 1316 910
rect 1350 876 1360 910
rect 1306 874 1360 876
rect 2034 910 2088 926
rect 2034 876 2044 910
rect 2078 876 2088 910
rect 2034 874 2088 876
rect 3570 910 3624 926
rect 3570 876 3580 910
rect 3614 876 3624 910
rect 3570 874 3624 876
rect 1306 840 3624 874
rect 1306 838 1360 840
rect 1306 804 1316 838
rect 1350 804 1360 838
rect 1306 788 1360 804
rect 2034 838 2088 840
rect 2034 804 2044 838
rect 2078 804 2088 838
rect 2034 788 2088 804
rect 3570 838 3624 840
rect 3570 804 3580 838
rect 3614 804 3624 838
rect 3570 788 3624 804
rect 1767 750 1821 766
rect 1767 716 1777 750
rect 1811 716 1821 750
rect 1767 714 1821 716
rect 2248 750 2302 766
rect 2248 716 2258 750
rect 2292 716 2302 750
rect 2248 714 2302 716
rect 2958 750 3012 766
rect 2958 716 2968 750
rect 3002 716 3012 750
rect 2958 714 3012 716
rect 1767 680 3012 714
rect 1767 678 1821 680
rect 1767 644 1777 678
rect 1811 644 1821 678
rect 1767 628 1821 644
rect 2248 678 2302 680
rect 2248 644 2258 678
rect 2292 644 2302 678
rect 2248 628 2302 644
rect 2958 678 3012 680
rect 2958 644 2968 678
rect 3002 644 3012 678
rect 2958 628 3012 644
rect 890 608 944 624
rect 890 574 900 608
rect 934 574 944 608
rect 890 536 944 574
rect 890 502 900 536
rect 934 520 944 536
rect 1930 608 1984 624
rect 1930 574 1940 608
rect 1974 574 1984 608
rect 1930 536 1984 574
rect 934 502 1515 520
rect 890 486 1515 502
rect 1930 502 1940 536
rect 1974 520 1984 536
rect 2756 608 2810 624
rect 2756 574 2766 608
rect 2800 574 2810 608
rect 2756 536 2810 574
rect 1974 502 2341 520
rect 1930 486 2341 502
rect 2756 502 2766 536
rect 2800 520 2810 536
rect 3368 608 3422 624
rect 3368 574 3378 608
rect 3412 574 3422 608
rect 3368 536 3422 574
rect 2800 502 2953 520
rect 2756 486 2953 502
rect 3368 502 3378 536
rect 3412 520 3422 536
rect 3980 608 4034 624
rect 3980 574 3990 608
rect 4024 574 4034 608
rect 3980 536 4034 574
rect 3412 502 3565 520
rect 3368 486 3565 502
rect 3980 502 3990 536
rect 4024 520 4034 536
rect 4692 608 4746 624
rect 4692 574 4702 608
rect 4736 574 4746 608
rect 4692 536 4746 574
rect 4024 502 4277 520
rect 3980 486 4277 502
rect 4692 502 4702 536
rect 4736 520 4746 536
rect 4736 502 4889 520
rect 4692 486 4889 502
rect 1053 436 1087 486
rect 1267 456 1301 486
rect 1481 456 1515 486
rect 2093 456 2127 486
rect 2307 456 2341 486
rect 2919 456 2953 486
rect 441 278 475 308
rect 1053 278 1087 308
rect 3531 436 3565 486
rect 4143 436 4177 486
rect 4243 456 4277 486
rect 1267 258 1301 288
rect 1481 258 1515 288
rect 2093 258 2127 288
rect 2307 258 2341 288
rect 2919 258 2953 288
rect 3531 278 3565 308
rect 4143 278 4177 308
rect 4855 436 4889 486
rect 4243 258 4277 288
rect 4855 278 4889 308
<< polycont >>
rect 900 1630 934 1664
rect 900 1558 934 1592
rect 1940 1630 1974 1664
rect 1940 1558 1974 1592
rect 2766 1630 2800 1664
rect 2766 1558 2800 1592
rect 3378 1630 3412 1664
rect 3378 1558 3412 1592
rect 3990 1630 4024 1664
rect 3990 1558 4024 1592
rect 4702 1630 4736 1664
rect 4702 1558 4736 1592
rect 369 1244 403 1278
rect 1432 1356 1466 1390
rect 1777 1356 1811 1390
rect 1432 1284 1466 1318
rect 1777 1284 1811 1318
rect 2356 1356 2390 1390
rect 3990 1356 4024 1390
rect 2356 1284 2390 1318
rect 3990 1284 4024 1318
rect 369 1172 403 1206
rect 1102 1196 1136 1230
rect 1940 1196 1974 1230
rect 1102 1124 1136 1158
rect 1940 1124 1974 1158
rect 1432 1036 1466 1070
rect 2258 1036 2292 1070
rect 4904 1036 4938 1070
rect 1432 964 1466 998
rect 2258 964 2292 998
rect 4904 964 4938 998
rect 1316 876 1350 910
rect 2044 876 2078 910
rect 3580 876 3614 910
rect 1316 804 1350 838
rect 2044 804 2078 838
rect 3580 804 3614 838
rect 1777 716 1811 750
rect 2258 716 2292 750
rect 2968 716 3002 750
rect 1777 644 1811 678
rect 2258 644 2292 678
rect 2968 644 3002 678
rect 900 574 934 608
rect 900 502 934 536
rect 1940 574 1974 608
rect 1940 502 1974 536
rect 2766 574 2800 608
rect 2766 502 2800 536
rect 3378 574 3412 608
rect 3378 502 3412 536
rect 3990 574 4024 608
rect 3990 502 4024 536
rect 4702 574 4736 608
rect 4702 502 4736 536
<< locali >>
rect 0 2193 5244 2196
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
rect 2363 2159 2421 2193
rect 2455 2159 2513 2193
rect 2547 2159 2605 2193
rect 2639 2159 2697 2193
rect 2731 2159 2789 2193
rect 2823 2159 2881 2193
rect 2915 2159 2973 2193
rect 3007 2159 3065 2193
rect 3099 2159 3157 2193
rect 3191 2159 3249 2193
rect 3283 2159 3341 2193
rect 3375 2159 3433 2193
rect 3467 2159 3525 2193
rect 3559 2159 3617 2193
rect 3651 2159 3709 2193
rect 3743 2159 3801 2193
rect 3835 2159 3893 2193
rect 3927 2159 3985 2193
rect 4019 2159 4077 2193
rect 4111 2159 4169 2193
rect 4203 2159 4261 2193
rect 4295 2159 4353 2193
rect 4387 2159 4445 2193
rect 4479 2159 4537 2193
rect 4571 2159 4629 2193
rect 4663 2159 4721 2193
rect 4755 2159 4813 2193
rect 4847 2159 4905 2193
rect 4939 2159 4997 2193
rect 5031 2159 5089 2193
rect 5123 2159 5181 2193
rect 5215 2159 5244 2193
rect 0 2156 5244 2159
rect 91 1130 131 1160
rect 91 1096 94 1130
rect 128 1096 131 1130
rect 91 1058 131 1096
rect 91 1024 94 1058
rect 128 1024 131 1058
rect 91 20 131 1024
rect 190 710 230 2156
rect 389 1863 429 2156
rect 190 676 193 710
rect 227 676 230 710
rect 190 638 230 676
rect 190 604 193 638
rect 227 604 230 638
rect 190 574 230 604
rect 285 1840 325 1856
rect 285 1806 288 1840
rect 322 1806 325 1840
rect 285 1768 325 1806
rect 285 1734 288 1768
rect 322 1734 325 1768
rect 389 1829 392 1863
rect 426 1829 429 1863
rect 389 1791 429 1829
rect 389 1757 392 1791
rect 426 1757 429 1791
rect 389 1741 429 1757
rect 487 1863 527 1879
rect 487 1829 490 1863
rect 524 1829 527 1863
rect 1001 1863 1041 2156
rect 1527 1979 2393 2019
rect 487 1791 527 1829
rect 487 1757 490 1791
rect 524 1757 527 1791
rect 285 1294 325 1734
rect 285 1278 407 1294
rect 285 1244 369 1278
rect 403 1244 407 1278
rect 285 1206 407 1244
rect 285 1172 369 1206
rect 403 1172 407 1206
rect 285 1156 407 1172
rect 487 1200 527 1757
rect 897 1840 937 1856
rect 897 1806 900 1840
rect 934 1806 937 1840
rect 897 1768 937 1806
rect 897 1734 900 1768
rect 934 1734 937 1768
rect 1001 1829 1004 1863
rect 1038 1829 1041 1863
rect 1001 1791 1041 1829
rect 1001 1757 1004 1791
rect 1038 1757 1041 1791
rect 1001 1741 1041 1757
rect 1099 1863 1139 1879
rect 1099 1829 1102 1863
rect 1136 1829 1139 1863
rect 1099 1791 1139 1829
rect 1099 1757 1102 1791
rect 1136 1757 1139 1791
rect 897 1664 937 1734
rect 897 1630 900 1664
rect 934 1630 937 1664
rect 897 1592 937 1630
rect 897 1558 900 1592
rect 934 1558 937 1592
rect 897 1200 937 1558
rect 487 1160 937 1200
rect 285 425 325 1156
rect 285 391 288 425
rect 322 391 325 425
rect 285 353 325 391
rect 285 319 288 353
rect 322 319 325 353
rect 285 303 325 319
rect 389 425 429 441
rect 389 391 392 425
rect 426 391 429 425
rect 389 353 429 391
rect 389 319 392 353
rect 426 319 429 353
rect 389 20 429 319
rect 487 425 527 1160
rect 487 391 490 425
rect 524 391 527 425
rect 487 353 527 391
rect 487 319 490 353
rect 524 319 527 353
rect 487 303 527 319
rect 897 608 937 1160
rect 897 574 900 608
rect 934 574 937 608
rect 897 536 937 574
rect 897 502 900 536
rect 934 502 937 536
rect 897 425 937 502
rect 1099 1230 1139 1757
rect 1099 1196 1102 1230
rect 1136 1196 1139 1230
rect 1099 1158 1139 1196
rect 1099 1124 1102 1158
rect 1136 1124 1139 1158
rect 897 391 900 425
rect 934 391 937 425
rect 897 353 937 391
rect 897 319 900 353
rect 934 319 937 353
rect 897 303 937 319
rect 1001 425 1041 441
rect 1001 391 1004 425
rect 1038 391 1041 425
rect 1001 353 1041 391
rect 1001 319 1004 353
rect 1038 319 1041 353
rect 1001 20 1041 319
rect 1099 425 1139 1124
rect 1099 391 1102 425
rect 1136 391 1139 425
rect 1099 353 1139 391
rect 1099 319 1102 353
rect 1136 319 1139 353
rect 1099 303 1139 319
rect 1215 1847 1255 1863
rect 1215 1813 1218 1847
rect 1252 1813 1255 1847
rect 1215 1775 1255 1813
rect 1215 1741 1218 1775
rect 1252 1741 1255 1775
rect 1215 425 1255 1741
rect 1313 1847 1353 1863
rect 1313 1813 1316 1847
rect 1350 1813 1353 1847
rect 1313 1775 1353 1813
rect 1313 1741 1316 1775
rect 1350 1741 1353 1775
rect 1313 910 1353 1741
rect 1429 1847 1469 1863
rect 1429 1813 1432 1847
rect 1466 1813 1469 1847
rect 1429 1775 1469 1813
rect 1429 1741 1432 1775
rect 1466 1741 1469 1775
rect 1429 1390 1469 1741
rect 1429 1356 1432 1390
rect 1466 1356 1469 1390
rect 1429 1318 1469 1356
rect 1429 1284 1432 1318
rect 1466 1284 1469 1318
rect 1429 1268 1469 1284
rect 1527 1847 1567 1979
rect 1527 1813 1530 1847
rect 1564 1813 1567 1847
rect 1527 1775 1567 1813
rect 1527 1741 1530 1775
rect 1564 1741 1567 1775
rect 1313 876 1316 910
rect 1350 876 1353 910
rect 1313 838 1353 876
rect 1313 804 1316 838
rect 1350 804 1353 838
rect 1313 788 1353 804
rect 1429 1070 1469 1086
rect 1429 1036 1432 1070
rect 1466 1036 1469 1070
rect 1429 998 1469 1036
rect 1429 964 1432 998
rect 1466 964 1469 998
rect 1215 391 1218 425
rect 1252 391 1255 425
rect 1215 353 1255 391
rect 1215 319 1218 353
rect 1252 319 1255 353
rect 1215 187 1255 319
rect 1313 425 1353 441
rect 1313 391 1316 425
rect 1350 391 1353 425
rect 1313 353 1353 391
rect 1313 319 1316 353
rect 1350 319 1353 353
rect 1313 265 1353 319
rect 1429 425 1469 964
rect 1429 391 1432 425
rect 1466 391 1469 425
rect 1429 353 1469 391
rect 1429 319 1432 353
rect 1466 319 1469 353
rect 1429 303 1469 319
rect 1527 425 1567 1741
rect 1527 391 1530 425
rect 1564 391 1567 425
rect 1527 353 1567 391
rect 1527 319 1530 353
rect 1564 319 1567 353
rect 1527 303 1567 319
rect 1690 1901 2081 1941
rect 1690 265 1730 1901
rect 1937 1840 1977 1856
rect 1937 1806 1940 1840
rect 1974 1806 1977 1840
rect 1937 1768 1977 1806
rect 1937 1734 1940 1768
rect 1974 1734 1977 1768
rect 1937 1664 1977 1734
rect 2041 1847 2081 1901
rect 2041 1813 2044 1847
rect 2078 1813 2081 1847
rect 2041 1775 2081 1813
rect 2041 1741 2044 1775
rect 2078 1741 2081 1775
rect 2041 1725 2081 1741
rect 2139 1847 2179 1863
rect 2139 1813 2142 1847
rect 2176 1813 2179 1847
rect 2139 1775 2179 1813
rect 2139 1741 2142 1775
rect 2176 1741 2179 1775
rect 1937 1630 1940 1664
rect 1974 1630 1977 1664
rect 1937 1592 1977 1630
rect 1937 1558 1940 1592
rect 1974 1558 1977 1592
rect 1774 1390 1814 1406
rect 1774 1356 1777 1390
rect 1811 1356 1814 1390
rect 1774 1318 1814 1356
rect 1774 1284 1777 1318
rect 1811 1284 1814 1318
rect 1774 750 1814 1284
rect 1774 716 1777 750
rect 1811 716 1814 750
rect 1774 678 1814 716
rect 1774 644 1777 678
rect 1811 644 1814 678
rect 1774 628 1814 644
rect 1937 1230 1977 1558
rect 1937 1196 1940 1230
rect 1974 1196 1977 1230
rect 1937 1158 1977 1196
rect 1937 1124 1940 1158
rect 1974 1124 1977 1158
rect 1937 608 1977 1124
rect 1937 574 1940 608
rect 1974 574 1977 608
rect 1937 536 1977 574
rect 1937 502 1940 536
rect 1974 502 1977 536
rect 1937 425 1977 502
rect 1937 391 1940 425
rect 1974 391 1977 425
rect 1937 353 1977 391
rect 1937 319 1940 353
rect 1974 319 1977 353
rect 1937 303 1977 319
rect 2041 910 2081 926
rect 2041 876 2044 910
rect 2078 876 2081 910
rect 2041 838 2081 876
rect 2041 804 2044 838
rect 2078 804 2081 838
rect 2041 425 2081 804
rect 2041 391 2044 425
rect 2078 391 2081 425
rect 2041 353 2081 391
rect 2041 319 2044 353
rect 2078 319 2081 353
rect 2041 303 2081 319
rect 2139 425 2179 1741
rect 2255 1847 2295 1863
rect 2255 1813 2258 1847
rect 2292 1813 2295 1847
rect 2255 1775 2295 1813
rect 2255 1741 2258 1775
rect 2292 1741 2295 1775
rect 2255 1070 2295 1741
rect 2255 1036 2258 1070
rect 2292 1036 2295 1070
rect 2255 998 2295 1036
rect 2255 964 2258 998
rect 2292 964 2295 998
rect 2255 948 2295 964
rect 2353 1847 2393 1979
rect 2867 1889 2907 2156
rect 2353 1813 2356 1847
rect 2390 1813 2393 1847
rect 2353 1775 2393 1813
rect 2353 1741 2356 1775
rect 2390 1741 2393 1775
rect 2353 1390 2393 1741
rect 2353 1356 2356 1390
rect 2390 1356 2393 1390
rect 2353 1318 2393 1356
rect 2353 1284 2356 1318
rect 2390 1284 2393 1318
rect 2139 391 2142 425
rect 2176 391 2179 425
rect 2139 353 2179 391
rect 2139 319 2142 353
rect 2176 319 2179 353
rect 1313 225 1730 265
rect 2139 187 2179 319
rect 2255 750 2295 766
rect 2255 716 2258 750
rect 2292 716 2295 750
rect 2255 678 2295 716
rect 2255 644 2258 678
rect 2292 644 2295 678
rect 2255 425 2295 644
rect 2255 391 2258 425
rect 2292 391 2295 425
rect 2255 353 2295 391
rect 2255 319 2258 353
rect 2292 319 2295 353
rect 2255 303 2295 319
rect 2353 425 2393 1284
rect 2353 391 2356 425
rect 2390 391 2393 425
rect 2353 353 2393 391
rect 2353 319 2356 353
rect 2390 319 2393 353
rect 2353 303 2393 319
rect 2763 1840 2803 1856
rect 2763 1806 2766 1840
rect 2800 1806 2803 1840
rect 2763 1768 2803 1806
rect 2763 1734 2766 1768
rect 2800 1734 2803 1768
rect 2867 1855 2870 1889
rect 2904 1855 2907 1889
rect 2867 1817 2907 1855
rect 2867 1783 2870 1817
rect 2904 1783 2907 1817
rect 2867 1767 2907 1783
rect 2965 1889 3005 1905
rect 2965 1855 2968 1889
rect 3002 1855 3005 1889
rect 3479 1863 3519 2156
rect 2965 1817 3005 1855
rect 2965 1783 2968 1817
rect 3002 1783 3005 1817
rect 2763 1664 2803 1734
rect 2763 1630 2766 1664
rect 2800 1630 2803 1664
rect 2763 1592 2803 1630
rect 2763 1558 2766 1592
rect 2800 1558 2803 1592
rect 2763 608 2803 1558
rect 2763 574 2766 608
rect 2800 574 2803 608
rect 2763 536 2803 574
rect 2763 502 2766 536
rect 2800 502 2803 536
rect 2763 425 2803 502
rect 2965 1200 3005 1783
rect 3375 1840 3415 1856
rect 3375 1806 3378 1840
rect 3412 1806 3415 1840
rect 3375 1768 3415 1806
rect 3375 1734 3378 1768
rect 3412 1734 3415 1768
rect 3479 1829 3482 1863
rect 3516 1829 3519 1863
rect 3479 1791 3519 1829
rect 3479 1757 3482 1791
rect 3516 1757 3519 1791
rect 3479 1741 3519 1757
rect 3577 1863 3617 1879
rect 3577 1829 3580 1863
rect 3614 1829 3617 1863
rect 4091 1863 4131 1879
rect 3577 1791 3617 1829
rect 3577 1757 3580 1791
rect 3614 1757 3617 1791
rect 3375 1664 3415 1734
rect 3375 1630 3378 1664
rect 3412 1630 3415 1664
rect 3375 1592 3415 1630
rect 3375 1558 3378 1592
rect 3412 1558 3415 1592
rect 3375 1200 3415 1558
rect 2965 1160 3415 1200
rect 2965 750 3005 1160
rect 2965 716 2968 750
rect 3002 716 3005 750
rect 2965 678 3005 716
rect 2965 644 2968 678
rect 3002 644 3005 678
rect 2763 391 2766 425
rect 2800 391 2803 425
rect 2763 353 2803 391
rect 2763 319 2766 353
rect 2800 319 2803 353
rect 2763 187 2803 319
rect 1215 147 2803 187
rect 2867 425 2907 441
rect 2867 391 2870 425
rect 2904 391 2907 425
rect 2867 353 2907 391
rect 2867 319 2870 353
rect 2904 319 2907 353
rect 2867 20 2907 319
rect 2965 425 3005 644
rect 2965 391 2968 425
rect 3002 391 3005 425
rect 2965 353 3005 391
rect 2965 319 2968 353
rect 3002 319 3005 353
rect 2965 303 3005 319
rect 3375 608 3415 1160
rect 3375 574 3378 608
rect 3412 574 3415 608
rect 3375 536 3415 574
rect 3375 502 3378 536
rect 3412 502 3415 536
rect 3375 425 3415 502
rect 3577 910 3617 1757
rect 3577 876 3580 910
rect 3614 876 3617 910
rect 3577 838 3617 876
rect 3577 804 3580 838
rect 3614 804 3617 838
rect 3375 391 3378 425
rect 3412 391 3415 425
rect 3375 353 3415 391
rect 3375 319 3378 353
rect 3412 319 3415 353
rect 3375 303 3415 319
rect 3479 425 3519 441
rect 3479 391 3482 425
rect 3516 391 3519 425
rect 3479 353 3519 391
rect 3479 319 3482 353
rect 3516 319 3519 353
rect 3479 20 3519 319
rect 3577 425 3617 804
rect 3577 391 3580 425
rect 3614 391 3617 425
rect 3577 353 3617 391
rect 3577 319 3580 353
rect 3614 319 3617 353
rect 3577 303 3617 319
rect 3987 1840 4027 1856
rect 3987 1806 3990 1840
rect 4024 1806 4027 1840
rect 3987 1768 4027 1806
rect 3987 1734 3990 1768
rect 4024 1734 4027 1768
rect 3987 1664 4027 1734
rect 3987 1630 3990 1664
rect 4024 1630 4027 1664
rect 3987 1592 4027 1630
rect 3987 1558 3990 1592
rect 4024 1558 4027 1592
rect 3987 1390 4027 1558
rect 3987 1356 3990 1390
rect 4024 1356 4027 1390
rect 3987 1318 4027 1356
rect 3987 1284 3990 1318
rect 4024 1284 4027 1318
rect 3987 608 4027 1284
rect 3987 574 3990 608
rect 4024 574 4027 608
rect 3987 536 4027 574
rect 3987 502 3990 536
rect 4024 502 4027 536
rect 3987 425 4027 502
rect 3987 391 3990 425
rect 4024 391 4027 425
rect 3987 353 4027 391
rect 3987 319 3990 353
rect 4024 319 4027 353
rect 3987 303 4027 319
rect 4091 1829 4094 1863
rect 4128 1829 4131 1863
rect 4091 1791 4131 1829
rect 4091 1757 4094 1791
rect 4128 1757 4131 1791
rect 4091 425 4131 1757
rect 4190 1863 4230 2156
rect 4190 1829 4193 1863
rect 4227 1829 4230 1863
rect 4190 1791 4230 1829
rect 4190 1757 4193 1791
rect 4227 1757 4230 1791
rect 4190 1741 4230 1757
rect 4289 1889 4329 1905
rect 4289 1855 4292 1889
rect 4326 1855 4329 1889
rect 4803 1863 4843 2156
rect 4289 1817 4329 1855
rect 4289 1783 4292 1817
rect 4326 1783 4329 1817
rect 4289 1200 4329 1783
rect 4699 1840 4739 1856
rect 4699 1806 4702 1840
rect 4736 1806 4739 1840
rect 4699 1768 4739 1806
rect 4699 1734 4702 1768
rect 4736 1734 4739 1768
rect 4803 1829 4806 1863
rect 4840 1829 4843 1863
rect 4803 1791 4843 1829
rect 4803 1757 4806 1791
rect 4840 1757 4843 1791
rect 4803 1741 4843 1757
rect 4901 1863 4941 1879
rect 4901 1829 4904 1863
rect 4938 1829 4941 1863
rect 4901 1791 4941 1829
rect 4901 1757 4904 1791
rect 4938 1757 4941 1791
rect 4699 1664 4739 1734
rect 4699 1630 4702 1664
rect 4736 1630 4739 1664
rect 4699 1592 4739 1630
rect 4699 1558 4702 1592
rect 4736 1558 4739 1592
rect 4699 1200 4739 1558
rect 4289 1160 4739 1200
rect 4091 391 4094 425
rect 4128 391 4131 425
rect 4091 353 4131 391
rect 4091 319 4094 353
rect 4128 319 4131 353
rect 4091 303 4131 319
rect 4190 425 4230 441
rect 4190 391 4193 425
rect 4227 391 4230 425
rect 4190 353 4230 391
rect 4190 319 4193 353
rect 4227 319 4230 353
rect 4190 20 4230 319
rect 4289 425 4329 1160
rect 4289 391 4292 425
rect 4326 391 4329 425
rect 4289 353 4329 391
rect 4289 319 4292 353
rect 4326 319 4329 353
rect 4289 303 4329 319
rect 4699 608 4739 1160
rect 4699 574 4702 608
rect 4736 574 4739 608
rect 4699 536 4739 574
rect 4699 502 4702 536
rect 4736 502 4739 536
rect 4699 425 4739 502
rect 4901 1070 4941 1757
rect 4901 1036 4904 1070
rect 4938 1036 4941 1070
rect 4901 998 4941 1036
rect 4901 964 4904 998
rect 4938 964 4941 998
rect 4699 391 4702 425
rect 4736 391 4739 425
rect 4699 353 4739 391
rect 4699 319 4702 353
rect 4736 319 4739 353
rect 4699 303 4739 319
rect 4803 425 4843 441
rect 4803 391 4806 425
rect 4840 391 4843 425
rect 4803 353 4843 391
rect 4803 319 4806 353
rect 4840 319 4843 353
rect 4803 20 4843 319
rect 4901 425 4941 964
rect 4901 391 4904 425
rect 4938 391 4941 425
rect 4901 353 4941 391
rect 4901 319 4904 353
rect 4938 319 4941 353
rect 4901 303 4941 319
rect 0 17 5244 20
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
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4905 17
rect 4939 -17 4997 17
rect 5031 -17 5089 17
rect 5123 -17 5181 17
rect 5215 -17 5244 17
rect 0 -20 5244 -17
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
rect 2421 2159 2455 2193
rect 2513 2159 2547 2193
rect 2605 2159 2639 2193
rect 2697 2159 2731 2193
rect 2789 2159 2823 2193
rect 2881 2159 2915 2193
rect 2973 2159 3007 2193
rect 3065 2159 3099 2193
rect 3157 2159 3191 2193
rect 3249 2159 3283 2193
rect 3341 2159 3375 2193
rect 3433 2159 3467 2193
rect 3525 2159 3559 2193
rect 3617 2159 3651 2193
rect 3709 2159 3743 2193
rect 3801 2159 3835 2193
rect 3893 2159 3927 2193
rect 3985 2159 4019 2193
rect 4077 2159 4111 2193
rect 4169 2159 4203 2193
rect 4261 2159 4295 2193
rect 4353 2159 4387 2193
rect 4445 2159 4479 2193
rect 4537 2159 4571 2193
rect 4629 2159 4663 2193
rect 4721 2159 4755 2193
rect 4813 2159 4847 2193
rect 4905 2159 4939 2193
rect 4997 2159 5031 2193
rect 5089 2159 5123 2193
rect 5181 2159 5215 2193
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
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
rect 3709 -17 3743 17
rect 3801 -17 3835 17
rect 3893 -17 3927 17
rect 3985 -17 4019 17
rect 4077 -17 4111 17
rect 4169 -17 4203 17
rect 4261 -17 4295 17
rect 4353 -17 4387 17
rect 4445 -17 4479 17
rect 4537 -17 4571 17
rect 4629 -17 4663 17
rect 4721 -17 4755 17
rect 4813 -17 4847 17
rect 4905 -17 4939 17
rect 4997 -17 5031 17
rect 5089 -17 5123 17
rect 5181 -17 5215 17
<< metal1 >>
rect 0 2193 5244 2224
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
rect 2363 2159 2421 2193
rect 2455 2159 2513 2193
rect 2547 2159 2605 2193
rect 2639 2159 2697 2193
rect 2731 2159 2789 2193
rect 2823 2159 2881 2193
rect 2915 2159 2973 2193
rect 3007 2159 3065 2193
rect 3099 2159 3157 2193
rect 3191 2159 3249 2193
rect 3283 2159 3341 2193
rect 3375 2159 3433 2193
rect 3467 2159 3525 2193
rect 3559 2159 3617 2193
rect 3651 2159 3709 2193
rect 3743 2159 3801 2193
rect 3835 2159 3893 2193
rect 3927 2159 3985 2193
rect 4019 2159 4077 2193
rect 4111 2159 4169 2193
rect 4203 2159 4261 2193
rect 4295 2159 4353 2193
rect 4387 2159 4445 2193
rect 4479 2159 4537 2193
rect 4571 2159 4629 2193
rect 4663 2159 4721 2193
rect 4755 2159 4813 2193
rect 4847 2159 4905 2193
rect 4939 2159 4997 2193
rect 5031 2159 5089 2193
rect 5123 2159 5181 2193
rect 5215 2159 5244 2193
rect 0 2128 5244 2159
rect 0 17 5244 48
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
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4905 17
rect 4939 -17 4997 17
rect 5031 -17 5089 17
rect 5123 -17 5181 17
rect 5215 -17 5244 17
rect 0 -48 5244 -17
<< labels >>
rlabel locali 285 800 325 880 0 CLK
port 1 nsew signal input
rlabel locali 1690 800 1730 880 0 D
port 2 nsew signal input
rlabel locali 4091 800 4131 880 0 Q
port 3 nsew signal output
rlabel metal1 0 2128 5244 2224 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 5244 48 0 VGND
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 5244 2176
string generator cells/dt_dff_1/dt_dff_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
