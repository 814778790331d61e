magic
tech sky130A
magscale 1 2
timestamp 1797745754
<< checkpaint >>
rect -1044 1261 4908 1788
rect -1260 -1044 4908 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 3864 744
<< nwell >>
rect -90 528 3954 834
rect -90 216 216 528
rect 1832 216 2032 528
rect 3648 216 3954 528
rect -90 -90 3954 216
<< pwell >>
rect 216 216 1832 528
rect 2032 216 3648 528
<< pmos >>
rect 685 568 719 736
rect 783 568 817 736
rect 881 568 915 736
rect 979 568 1013 736
rect 1077 568 1111 736
<< nmoslvt >>
rect 489 288 523 456
rect 587 288 621 456
rect 685 288 719 456
rect 783 288 817 456
rect 881 288 915 456
rect 979 288 1013 456
rect 1077 288 1111 456
rect 1175 288 1209 456
rect 1273 288 1307 456
rect 1371 288 1405 456
rect 1469 288 1503 456
rect 1567 288 1601 456
rect 1665 288 1699 456
rect 2165 288 2199 456
rect 2263 288 2297 456
rect 2361 288 2395 456
rect 2459 288 2493 456
rect 2557 288 2591 456
rect 2655 288 2689 456
rect 2753 288 2787 456
rect 2851 288 2885 456
rect 2949 288 2983 456
rect 3047 288 3081 456
rect 3145 288 3179 456
rect 3243 288 3277 456
rect 3341 288 3375 456
<< ndiff >>
rect 428 425 489 456
rect 428 391 440 425
rect 474 391 489 425
rect 428 353 489 391
rect 428 319 440 353
rect 474 319 489 353
rect 428 288 489 319
rect 523 425 587 456
rect 523 391 538 425
rect 572 391 587 425
rect 523 353 587 391
rect 523 319 538 353
rect 572 319 587 353
rect 523 288 587 319
rect 621 425 685 456
rect 621 391 636 425
rect 670 391 685 425
rect 621 353 685 391
rect 621 319 636 353
rect 670 319 685 353
rect 621 288 685 319
rect 719 425 783 456
rect 719 391 734 425
rect 768 391 783 425
rect 719 353 783 391
rect 719 319 734 353
rect 768 319 783 353
rect 719 288 783 319
rect 817 425 881 456
rect 817 391 832 425
rect 866 391 881 425
rect 817 353 881 391
rect 817 319 832 353
rect 866 319 881 353
rect 817 288 881 319
rect 915 425 979 456
rect 915 391 930 425
rect 964 391 979 425
rect 915 353 979 391
rect 915 319 930 353
rect 964 319 979 353
rect 915 288 979 319
rect 1013 425 1077 456
rect 1013 391 1028 425
rect 1062 391 1077 425
rect 1013 353 1077 391
rect 1013 319 1028 353
rect 1062 319 1077 353
rect 1013 288 1077 319
rect 1111 425 1175 456
rect 1111 391 1126 425
rect 1160 391 1175 425
rect 1111 353 1175 391
rect 1111 319 1126 353
rect 1160 319 1175 353
rect 1111 288 1175 319
rect 1209 425 1273 456
rect 1209 391 1224 425
rect 1258 391 1273 425
rect 1209 353 1273 391
rect 1209 319 1224 353
rect 1258 319 1273 353
rect 1209 288 1273 319
rect 1307 425 1371 456
rect 1307 391 1322 425
rect 1356 391 1371 425
rect 1307 353 1371 391
rect 1307 319 1322 353
rect 1356 319 1371 353
rect 1307 288 1371 319
rect 1405 425 1469 456
rect 1405 391 1420 425
rect 1454 391 1469 425
rect 1405 353 1469 391
rect 1405 319 1420 353
rect 1454 319 1469 353
rect 1405 288 1469 319
rect 1503 425 1567 456
rect 1503 391 1518 425
rect 1552 391 1567 425
rect 1503 353 1567 391
rect 1503 319 1518 353
rect 1552 319 1567 353
rect 1503 288 1567 319
rect 1601 425 1665 456
rect 1601 391 1616 425
rect 1650 391 1665 425
rect 1601 353 1665 391
rect 1601 319 1616 353
rect 1650 319 1665 353
rect 1601 288 1665 319
rect 1699 425 1760 456
rect 1699 391 1714 425
rect 1748 391 1760 425
rect 1699 353 1760 391
rect 1699 319 1714 353
rect 1748 319 1760 353
rect 1699 288 1760 319
rect 2104 425 2165 456
rect 2104 391 2116 425
rect 2150 391 2165 425
rect 2104 353 2165 391
rect 2104 319 2116 353
rect 2150 319 2165 353
rect 2104 288 2165 319
rect 2199 425 2263 456
rect 2199 391 2214 425
rect 2248 391 2263 425
rect 2199 353 2263 391
rect 2199 319 2214 353
rect 2248 319 2263 353
rect 2199 288 2263 319
rect 2297 425 2361 456
rect 2297 391 2312 425
rect 2346 391 2361 425
rect 2297 353 2361 391
rect 2297 319 2312 353
rect 2346 319 2361 353
rect 2297 288 2361 319
rect 2395 425 2459 456
rect 2395 391 2410 425
rect 2444 391 2459 425
rect 2395 353 2459 391
rect 2395 319 2410 353
rect 2444 319 2459 353
rect 2395 288 2459 319
rect 2493 425 2557 456
rect 2493 391 2508 425
rect 2542 391 2557 425
rect 2493 353 2557 391
rect 2493 319 2508 353
rect 2542 319 2557 353
rect 2493 288 2557 319
rect 2591 425 2655 456
rect 2591 391 2606 425
rect 2640 391 2655 425
rect 2591 353 2655 391
rect 2591 319 2606 353
rect 2640 319 2655 353
rect 2591 288 2655 319
rect 2689 425 2753 456
rect 2689 391 2704 425
rect 2738 391 2753 425
rect 2689 353 2753 391
rect 2689 319 2704 353
rect 2738 319 2753 353
rect 2689 288 2753 319
rect 2787 425 2851 456
rect 2787 391 2802 425
rect 2836 391 2851 425
rect 2787 353 2851 391
rect 2787 319 2802 353
rect 2836 319 2851 353
rect 2787 288 2851 319
rect 2885 425 2949 456
rect 2885 391 2900 425
rect 2934 391 2949 425
rect 2885 353 2949 391
rect 2885 319 2900 353
rect 2934 319 2949 353
rect 2885 288 2949 319
rect 2983 425 3047 456
rect 2983 391 2998 425
rect 3032 391 3047 425
rect 2983 353 3047 391
rect 2983 319 2998 353
rect 3032 319 3047 353
rect 2983 288 3047 319
rect 3081 425 3145 456
rect 3081 391 3096 425
rect 3130 391 3145 425
rect 3081 353 3145 391
rect 3081 319 3096 353
rect 3130 319 3145 353
rect 3081 288 3145 319
rect 3179 425 3243 456
rect 3179 391 3194 425
rect 3228 391 3243 425
rect 3179 353 3243 391
rect 3179 319 3194 353
rect 3228 319 3243 353
rect 3179 288 3243 319
rect 3277 425 3341 456
rect 3277 391 3292 425
rect 3326 391 3341 425
rect 3277 353 3341 391
rect 3277 319 3292 353
rect 3326 319 3341 353
rect 3277 288 3341 319
rect 3375 425 3436 456
rect 3375 391 3390 425
rect 3424 391 3436 425
rect 3375 353 3436 391
rect 3375 319 3390 353
rect 3424 319 3436 353
rect 3375 288 3436 319
<< pdiff >>
rect 624 705 685 736
rect 624 671 636 705
rect 670 671 685 705
rect 624 633 685 671
rect 624 599 636 633
rect 670 599 685 633
rect 624 568 685 599
rect 719 705 783 736
rect 719 671 734 705
rect 768 671 783 705
rect 719 633 783 671
rect 719 599 734 633
rect 768 599 783 633
rect 719 568 783 599
rect 817 705 881 736
rect 817 671 832 705
rect 866 671 881 705
rect 817 633 881 671
rect 817 599 832 633
rect 866 599 881 633
rect 817 568 881 599
rect 915 705 979 736
rect 915 671 930 705
rect 964 671 979 705
rect 915 633 979 671
rect 915 599 930 633
rect 964 599 979 633
rect 915 568 979 599
rect 1013 705 1077 736
rect 1013 671 1028 705
rect 1062 671 1077 705
rect 1013 633 1077 671
rect 1013 599 1028 633
rect 1062 599 1077 633
rect 1013 568 1077 599
rect 1111 705 1172 736
rect 1111 671 1126 705
rect 1160 671 1172 705
rect 1111 633 1172 671
rect 1111 599 1126 633
rect 1160 599 1172 633
rect 1111 568 1172 599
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
rect 930 391 964 425
rect 930 319 964 353
rect 1028 391 1062 425
rect 1028 319 1062 353
rect 1126 391 1160 425
rect 1126 319 1160 353
rect 1224 391 1258 425
rect 1224 319 1258 353
rect 1322 391 1356 425
rect 1322 319 1356 353
rect 1420 391 1454 425
rect 1420 319 1454 353
rect 1518 391 1552 425
rect 1518 319 1552 353
rect 1616 391 1650 425
rect 1616 319 1650 353
rect 1714 391 1748 425
rect 1714 319 1748 353
rect 2116 391 2150 425
rect 2116 319 2150 353
rect 2214 391 2248 425
rect 2214 319 2248 353
rect 2312 391 2346 425
rect 2312 319 2346 353
rect 2410 391 2444 425
rect 2410 319 2444 353
rect 2508 391 2542 425
rect 2508 319 2542 353
rect 2606 391 2640 425
rect 2606 319 2640 353
rect 2704 391 2738 425
rect 2704 319 2738 353
rect 2802 391 2836 425
rect 2802 319 2836 353
rect 2900 391 2934 425
rect 2900 319 2934 353
rect 2998 391 3032 425
rect 2998 319 3032 353
rect 3096 391 3130 425
rect 3096 319 3130 353
rect 3194 391 3228 425
rect 3194 319 3228 353
rect 3292 391 3326 425
rect 3292 319 3326 353
rect 3390 391 3424 425
rect 3390 319 3424 353
<< pdiffc >>
rect 636 671 670 705
rect 636 599 670 633
rect 734 671 768 705
rect 734 599 768 633
rect 832 671 866 705
rect 832 599 866 633
rect 930 671 964 705
rect 930 599 964 633
rect 1028 671 1062 705
rect 1028 599 1062 633
rect 1126 671 1160 705
rect 1126 599 1160 633
<< psubdiff >>
rect 70 1130 152 1154
rect 70 1096 94 1130
rect 128 1096 152 1130
rect 70 1058 152 1096
rect 70 1024 94 1058
rect 128 1024 152 1058
rect 70 1000 152 1024
rect 288 425 370 456
rect 288 391 312 425
rect 346 391 370 425
rect 288 353 370 391
rect 288 319 312 353
rect 346 319 370 353
rect 288 288 370 319
rect 3494 425 3576 456
rect 3494 391 3518 425
rect 3552 391 3576 425
rect 3494 353 3576 391
rect 3494 319 3518 353
rect 3552 319 3576 353
rect 3494 288 3576 319
<< nsubdiff >>
rect 2778 710 2860 734
rect 2778 676 2802 710
rect 2836 676 2860 710
rect 2778 638 2860 676
rect 2778 604 2802 638
rect 2836 604 2860 638
rect 2778 580 2860 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
rect 312 391 346 425
rect 312 319 346 353
rect 3518 391 3552 425
rect 3518 319 3552 353
<< nsubdiffcont >>
rect 2802 676 2836 710
rect 2802 604 2836 638
<< poly >>
rect 78 810 1111 820
rect 78 776 94 810
rect 128 776 1111 810
rect 78 766 1111 776
rect 78 738 144 766
rect 78 704 94 738
rect 128 704 144 738
rect 685 736 719 766
rect 783 736 817 766
rect 881 736 915 766
rect 979 736 1013 766
rect 1077 736 1111 766
rect 78 694 144 704
rect 685 538 719 568
rect 783 538 817 568
rect 881 538 915 568
rect 979 538 1013 568
rect 1077 538 1111 568
rect 489 456 523 486
rect 587 456 621 486
rect 685 456 719 486
rect 783 456 817 486
rect 881 456 915 486
rect 979 456 1013 486
rect 1077 456 1111 486
rect 1175 456 1209 486
rect 1273 456 1307 486
rect 1371 456 1405 486
rect 1469 456 1503 486
rect 1567 456 1601 486
rect 1665 456 1699 486
rect 2165 456 2199 486
rect 2263 456 2297 486
rect 2361 456 2395 486
rect 2459 456 2493 486
rect 2557 456 2591 486
rect 2655 456 2689 486
rect 2753 456 2787 486
rect 2851 456 2885 486
rect 2949 456 2983 486
rect 3047 456 3081 486
rect 3145 456 3179 486
rect 3243 456 3277 486
rect 3341 456 3375 486
rect 489 258 523 288
rect 587 258 621 288
rect 685 258 719 288
rect 783 258 817 288
rect 881 258 915 288
rect 979 258 1013 288
rect 1077 258 1111 288
rect 1175 258 1209 288
rect 1273 258 1307 288
rect 1371 258 1405 288
rect 1469 258 1503 288
rect 1567 258 1601 288
rect 1665 258 1699 288
rect 296 227 1699 258
rect 296 193 312 227
rect 346 204 1699 227
rect 2165 258 2199 288
rect 2263 258 2297 288
rect 2361 258 2395 288
rect 2459 258 2493 288
rect 2557 258 2591 288
rect 2655 258 2689 288
rect 2753 258 2787 288
rect 2851 258 2885 288
rect 2949 258 2983 288
rect 3047 258 3081 288
rect 3145 258 3179 288
rect 3243 258 3277 288
rect 3341 258 3375 288
rect 2165 227 3568 258
rect 2165 204 3518 227
rect 346 193 362 204
rect 296 155 362 193
rect 296 121 312 155
rect 346 121 362 155
rect 296 90 362 121
rect 3502 193 3518 204
rect 3552 193 3568 227
rect 3502 155 3568 193
rect 3502 121 3518 155
rect 3552 121 3568 155
rect 3502 90 3568 121
<< polycont >>
rect 94 776 128 810
rect 94 704 128 738
rect 312 193 346 227
rect 312 121 346 155
rect 3518 193 3552 227
rect 3518 121 3552 155
<< locali >>
rect 0 2193 3864 2196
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
rect 3835 2159 3864 2193
rect 0 2156 3864 2159
rect 91 1130 131 1160
rect 91 1096 94 1130
rect 128 1096 131 1130
rect 91 1058 131 1096
rect 91 1024 94 1058
rect 128 1024 131 1058
rect 91 810 131 1024
rect 91 776 94 810
rect 128 776 131 810
rect 91 738 131 776
rect 91 704 94 738
rect 128 704 131 738
rect 91 20 131 704
rect 309 425 349 880
rect 633 705 673 2156
rect 633 671 636 705
rect 670 671 673 705
rect 633 633 673 671
rect 633 599 636 633
rect 670 599 673 633
rect 633 583 673 599
rect 731 705 771 721
rect 731 671 734 705
rect 768 671 771 705
rect 731 633 771 671
rect 731 599 734 633
rect 768 599 771 633
rect 731 530 771 599
rect 829 705 869 2156
rect 829 671 832 705
rect 866 671 869 705
rect 829 633 869 671
rect 829 599 832 633
rect 866 599 869 633
rect 829 583 869 599
rect 927 705 967 721
rect 927 671 930 705
rect 964 671 967 705
rect 927 633 967 671
rect 927 599 930 633
rect 964 599 967 633
rect 927 530 967 599
rect 1025 705 1065 2156
rect 1025 671 1028 705
rect 1062 671 1065 705
rect 1025 633 1065 671
rect 1025 599 1028 633
rect 1062 599 1065 633
rect 1025 583 1065 599
rect 1123 705 1163 721
rect 1123 671 1126 705
rect 1160 671 1163 705
rect 1123 633 1163 671
rect 1123 599 1126 633
rect 1160 599 1163 633
rect 1123 530 1163 599
rect 2113 530 2153 880
rect 2799 710 2839 2156
rect 2799 676 2802 710
rect 2836 676 2839 710
rect 2799 638 2839 676
rect 2799 604 2802 638
rect 2836 604 2839 638
rect 2799 574 2839 604
rect 535 480 3329 530
rect 309 391 312 425
rect 346 391 349 425
rect 309 353 349 391
rect 309 319 312 353
rect 346 319 349 353
rect 309 227 349 319
rect 309 193 312 227
rect 346 193 349 227
rect 309 155 349 193
rect 309 121 312 155
rect 346 121 349 155
rect 309 105 349 121
rect 437 425 477 441
rect 437 391 440 425
rect 474 391 477 425
rect 437 353 477 391
rect 437 319 440 353
rect 474 319 477 353
rect 437 20 477 319
rect 535 425 575 480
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
rect 731 425 771 480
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
rect 927 425 967 480
rect 927 391 930 425
rect 964 391 967 425
rect 927 353 967 391
rect 927 319 930 353
rect 964 319 967 353
rect 927 303 967 319
rect 1025 425 1065 441
rect 1025 391 1028 425
rect 1062 391 1065 425
rect 1025 353 1065 391
rect 1025 319 1028 353
rect 1062 319 1065 353
rect 1025 20 1065 319
rect 1123 425 1163 480
rect 1123 391 1126 425
rect 1160 391 1163 425
rect 1123 353 1163 391
rect 1123 319 1126 353
rect 1160 319 1163 353
rect 1123 303 1163 319
rect 1221 425 1261 441
rect 1221 391 1224 425
rect 1258 391 1261 425
rect 1221 353 1261 391
rect 1221 319 1224 353
rect 1258 319 1261 353
rect 1221 20 1261 319
rect 1319 425 1359 480
rect 1319 391 1322 425
rect 1356 391 1359 425
rect 1319 353 1359 391
rect 1319 319 1322 353
rect 1356 319 1359 353
rect 1319 303 1359 319
rect 1417 425 1457 441
rect 1417 391 1420 425
rect 1454 391 1457 425
rect 1417 353 1457 391
rect 1417 319 1420 353
rect 1454 319 1457 353
rect 1417 20 1457 319
rect 1515 425 1555 480
rect 1515 391 1518 425
rect 1552 391 1555 425
rect 1515 353 1555 391
rect 1515 319 1518 353
rect 1552 319 1555 353
rect 1515 303 1555 319
rect 1613 425 1653 441
rect 1613 391 1616 425
rect 1650 391 1653 425
rect 1613 353 1653 391
rect 1613 319 1616 353
rect 1650 319 1653 353
rect 1613 20 1653 319
rect 1711 425 1751 480
rect 1711 391 1714 425
rect 1748 391 1751 425
rect 1711 353 1751 391
rect 1711 319 1714 353
rect 1748 319 1751 353
rect 1711 303 1751 319
rect 2113 425 2153 480
rect 2113 391 2116 425
rect 2150 391 2153 425
rect 2113 353 2153 391
rect 2113 319 2116 353
rect 2150 319 2153 353
rect 2113 303 2153 319
rect 2211 425 2251 441
rect 2211 391 2214 425
rect 2248 391 2251 425
rect 2211 353 2251 391
rect 2211 319 2214 353
rect 2248 319 2251 353
rect 2211 20 2251 319
rect 2309 425 2349 480
rect 2309 391 2312 425
rect 2346 391 2349 425
rect 2309 353 2349 391
rect 2309 319 2312 353
rect 2346 319 2349 353
rect 2309 303 2349 319
rect 2407 425 2447 441
rect 2407 391 2410 425
rect 2444 391 2447 425
rect 2407 353 2447 391
rect 2407 319 2410 353
rect 2444 319 2447 353
rect 2407 20 2447 319
rect 2505 425 2545 480
rect 2505 391 2508 425
rect 2542 391 2545 425
rect 2505 353 2545 391
rect 2505 319 2508 353
rect 2542 319 2545 353
rect 2505 303 2545 319
rect 2603 425 2643 441
rect 2603 391 2606 425
rect 2640 391 2643 425
rect 2603 353 2643 391
rect 2603 319 2606 353
rect 2640 319 2643 353
rect 2603 20 2643 319
rect 2701 425 2741 480
rect 2701 391 2704 425
rect 2738 391 2741 425
rect 2701 353 2741 391
rect 2701 319 2704 353
rect 2738 319 2741 353
rect 2701 303 2741 319
rect 2799 425 2839 441
rect 2799 391 2802 425
rect 2836 391 2839 425
rect 2799 353 2839 391
rect 2799 319 2802 353
rect 2836 319 2839 353
rect 2799 20 2839 319
rect 2897 425 2937 480
rect 2897 391 2900 425
rect 2934 391 2937 425
rect 2897 353 2937 391
rect 2897 319 2900 353
rect 2934 319 2937 353
rect 2897 303 2937 319
rect 2995 425 3035 441
rect 2995 391 2998 425
rect 3032 391 3035 425
rect 2995 353 3035 391
rect 2995 319 2998 353
rect 3032 319 3035 353
rect 2995 20 3035 319
rect 3093 425 3133 480
rect 3093 391 3096 425
rect 3130 391 3133 425
rect 3093 353 3133 391
rect 3093 319 3096 353
rect 3130 319 3133 353
rect 3093 303 3133 319
rect 3191 425 3231 441
rect 3191 391 3194 425
rect 3228 391 3231 425
rect 3191 353 3231 391
rect 3191 319 3194 353
rect 3228 319 3231 353
rect 3191 20 3231 319
rect 3289 425 3329 480
rect 3289 391 3292 425
rect 3326 391 3329 425
rect 3289 353 3329 391
rect 3289 319 3292 353
rect 3326 319 3329 353
rect 3289 303 3329 319
rect 3387 425 3427 441
rect 3387 391 3390 425
rect 3424 391 3427 425
rect 3387 353 3427 391
rect 3387 319 3390 353
rect 3424 319 3427 353
rect 3387 20 3427 319
rect 3515 425 3555 880
rect 3515 391 3518 425
rect 3552 391 3555 425
rect 3515 353 3555 391
rect 3515 319 3518 353
rect 3552 319 3555 353
rect 3515 227 3555 319
rect 3515 193 3518 227
rect 3552 193 3555 227
rect 3515 155 3555 193
rect 3515 121 3518 155
rect 3552 121 3555 155
rect 3515 105 3555 121
rect 0 17 3864 20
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
rect 3835 -17 3864 17
rect 0 -20 3864 -17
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
<< metal1 >>
rect 0 2193 3864 2224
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
rect 3835 2159 3864 2193
rect 0 2128 3864 2159
rect 0 17 3864 48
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
rect 3835 -17 3864 17
rect 0 -48 3864 -17
<< labels >>
rlabel locali 309 800 349 880 0 A
port 1 nsew signal input
rlabel locali 3515 800 3555 880 0 B
port 2 nsew signal input
rlabel locali 2113 800 2153 880 0 Y
port 3 nsew signal output
rlabel metal1 0 2128 3864 2224 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 3864 48 0 VGND
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3864 2176
string generator cells/dt_pnor2_1/dt_pnor2_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
