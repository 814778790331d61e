magic
tech sky130A
magscale 1 2
timestamp 1797844201
<< checkpaint >>
rect -1044 1261 5092 1788
rect -1260 -1044 5092 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 4048 744
<< nwell >>
rect -90 528 4138 834
rect -90 216 216 528
rect 1930 216 2118 528
rect 3832 216 4138 528
rect -90 -90 4138 216
<< pwell >>
rect 216 216 1930 528
rect 2118 216 3832 528
<< pmos >>
rect 685 568 725 736
rect 789 568 829 736
rect 893 568 933 736
rect 997 568 1037 736
rect 1101 568 1141 736
rect 1205 568 1245 736
rect 1309 568 1349 736
rect 1413 568 1453 736
rect 1517 568 1557 736
rect 1621 568 1661 736
rect 1725 568 1765 736
rect 1829 568 1869 736
rect 1933 568 1973 736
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
rect 1763 288 1797 456
rect 2251 288 2285 456
rect 2349 288 2383 456
rect 2447 288 2481 456
rect 2545 288 2579 456
rect 2643 288 2677 456
rect 2741 288 2775 456
rect 2839 288 2873 456
rect 2937 288 2971 456
rect 3035 288 3069 456
rect 3133 288 3167 456
rect 3231 288 3265 456
rect 3329 288 3363 456
rect 3427 288 3461 456
rect 3525 288 3559 456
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
rect 1699 425 1763 456
rect 1699 391 1714 425
rect 1748 391 1763 425
rect 1699 353 1763 391
rect 1699 319 1714 353
rect 1748 319 1763 353
rect 1699 288 1763 319
rect 1797 425 1858 456
rect 1797 391 1812 425
rect 1846 391 1858 425
rect 1797 353 1858 391
rect 1797 319 1812 353
rect 1846 319 1858 353
rect 1797 288 1858 319
rect 2190 425 2251 456
rect 2190 391 2202 425
rect 2236 391 2251 425
rect 2190 353 2251 391
rect 2190 319 2202 353
rect 2236 319 2251 353
rect 2190 288 2251 319
rect 2285 425 2349 456
rect 2285 391 2300 425
rect 2334 391 2349 425
rect 2285 353 2349 391
rect 2285 319 2300 353
rect 2334 319 2349 353
rect 2285 288 2349 319
rect 2383 425 2447 456
rect 2383 391 2398 425
rect 2432 391 2447 425
rect 2383 353 2447 391
rect 2383 319 2398 353
rect 2432 319 2447 353
rect 2383 288 2447 319
rect 2481 425 2545 456
rect 2481 391 2496 425
rect 2530 391 2545 425
rect 2481 353 2545 391
rect 2481 319 2496 353
rect 2530 319 2545 353
rect 2481 288 2545 319
rect 2579 425 2643 456
rect 2579 391 2594 425
rect 2628 391 2643 425
rect 2579 353 2643 391
rect 2579 319 2594 353
rect 2628 319 2643 353
rect 2579 288 2643 319
rect 2677 425 2741 456
rect 2677 391 2692 425
rect 2726 391 2741 425
rect 2677 353 2741 391
rect 2677 319 2692 353
rect 2726 319 2741 353
rect 2677 288 2741 319
rect 2775 425 2839 456
rect 2775 391 2790 425
rect 2824 391 2839 425
rect 2775 353 2839 391
rect 2775 319 2790 353
rect 2824 319 2839 353
rect 2775 288 2839 319
rect 2873 425 2937 456
rect 2873 391 2888 425
rect 2922 391 2937 425
rect 2873 353 2937 391
rect 2873 319 2888 353
rect 2922 319 2937 353
rect 2873 288 2937 319
rect 2971 425 3035 456
rect 2971 391 2986 425
rect 3020 391 3035 425
rect 2971 353 3035 391
rect 2971 319 2986 353
rect 3020 319 3035 353
rect 2971 288 3035 319
rect 3069 425 3133 456
rect 3069 391 3084 425
rect 3118 391 3133 425
rect 3069 353 3133 391
rect 3069 319 3084 353
rect 3118 319 3133 353
rect 3069 288 3133 319
rect 3167 425 3231 456
rect 3167 391 3182 425
rect 3216 391 3231 425
rect 3167 353 3231 391
rect 3167 319 3182 353
rect 3216 319 3231 353
rect 3167 288 3231 319
rect 3265 425 3329 456
rect 3265 391 3280 425
rect 3314 391 3329 425
rect 3265 353 3329 391
rect 3265 319 3280 353
rect 3314 319 3329 353
rect 3265 288 3329 319
rect 3363 425 3427 456
rect 3363 391 3378 425
rect 3412 391 3427 425
rect 3363 353 3427 391
rect 3363 319 3378 353
rect 3412 319 3427 353
rect 3363 288 3427 319
rect 3461 425 3525 456
rect 3461 391 3476 425
rect 3510 391 3525 425
rect 3461 353 3525 391
rect 3461 319 3476 353
rect 3510 319 3525 353
rect 3461 288 3525 319
rect 3559 425 3620 456
rect 3559 391 3574 425
rect 3608 391 3620 425
rect 3559 353 3620 391
rect 3559 319 3574 353
rect 3608 319 3620 353
rect 3559 288 3620 319
<< pdiff >>
rect 624 705 685 736
rect 624 671 636 705
rect 670 671 685 705
rect 624 633 685 671
rect 624 599 636 633
rect 670 599 685 633
rect 624 568 685 599
rect 725 705 789 736
rect 725 671 740 705
rect 774 671 789 705
rect 725 633 789 671
rect 725 599 740 633
rect 774 599 789 633
rect 725 568 789 599
rect 829 705 893 736
rect 829 671 844 705
rect 878 671 893 705
rect 829 633 893 671
rect 829 599 844 633
rect 878 599 893 633
rect 829 568 893 599
rect 933 705 997 736
rect 933 671 948 705
rect 982 671 997 705
rect 933 633 997 671
rect 933 599 948 633
rect 982 599 997 633
rect 933 568 997 599
rect 1037 705 1101 736
rect 1037 671 1052 705
rect 1086 671 1101 705
rect 1037 633 1101 671
rect 1037 599 1052 633
rect 1086 599 1101 633
rect 1037 568 1101 599
rect 1141 705 1205 736
rect 1141 671 1156 705
rect 1190 671 1205 705
rect 1141 633 1205 671
rect 1141 599 1156 633
rect 1190 599 1205 633
rect 1141 568 1205 599
rect 1245 705 1309 736
rect 1245 671 1260 705
rect 1294 671 1309 705
rect 1245 633 1309 671
rect 1245 599 1260 633
rect 1294 599 1309 633
rect 1245 568 1309 599
rect 1349 705 1413 736
rect 1349 671 1364 705
rect 1398 671 1413 705
rect 1349 633 1413 671
rect 1349 599 1364 633
rect 1398 599 1413 633
rect 1349 568 1413 599
rect 1453 705 1517 736
rect 1453 671 1468 705
rect 1502 671 1517 705
rect 1453 633 1517 671
rect 1453 599 1468 633
rect 1502 599 1517 633
rect 1453 568 1517 599
rect 1557 705 1621 736
rect 1557 671 1572 705
rect 1606 671 1621 705
rect 1557 633 1621 671
rect 1557 599 1572 633
rect 1606 599 1621 633
rect 1557 568 1621 599
rect 1661 705 1725 736
rect 1661 671 1676 705
rect 1710 671 1725 705
rect 1661 633 1725 671
rect 1661 599 1676 633
rect 1710 599 1725 633
rect 1661 568 1725 599
rect 1765 705 1829 736
rect 1765 671 1780 705
rect 1814 671 1829 705
rect 1765 633 1829 671
rect 1765 599 1780 633
rect 1814 599 1829 633
rect 1765 568 1829 599
rect 1869 705 1933 736
rect 1869 671 1884 705
rect 1918 671 1933 705
rect 1869 633 1933 671
rect 1869 599 1884 633
rect 1918 599 1933 633
rect 1869 568 1933 599
rect 1973 705 2034 736
rect 1973 671 1988 705
rect 2022 671 2034 705
rect 1973 633 2034 671
rect 1973 599 1988 633
rect 2022 599 2034 633
rect 1973 568 2034 599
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
rect 1812 391 1846 425
rect 1812 319 1846 353
rect 2202 391 2236 425
rect 2202 319 2236 353
rect 2300 391 2334 425
rect 2300 319 2334 353
rect 2398 391 2432 425
rect 2398 319 2432 353
rect 2496 391 2530 425
rect 2496 319 2530 353
rect 2594 391 2628 425
rect 2594 319 2628 353
rect 2692 391 2726 425
rect 2692 319 2726 353
rect 2790 391 2824 425
rect 2790 319 2824 353
rect 2888 391 2922 425
rect 2888 319 2922 353
rect 2986 391 3020 425
rect 2986 319 3020 353
rect 3084 391 3118 425
rect 3084 319 3118 353
rect 3182 391 3216 425
rect 3182 319 3216 353
rect 3280 391 3314 425
rect 3280 319 3314 353
rect 3378 391 3412 425
rect 3378 319 3412 353
rect 3476 391 3510 425
rect 3476 319 3510 353
rect 3574 391 3608 425
rect 3574 319 3608 353
<< pdiffc >>
rect 636 671 670 705
rect 636 599 670 633
rect 740 671 774 705
rect 740 599 774 633
rect 844 671 878 705
rect 844 599 878 633
rect 948 671 982 705
rect 948 599 982 633
rect 1052 671 1086 705
rect 1052 599 1086 633
rect 1156 671 1190 705
rect 1156 599 1190 633
rect 1260 671 1294 705
rect 1260 599 1294 633
rect 1364 671 1398 705
rect 1364 599 1398 633
rect 1468 671 1502 705
rect 1468 599 1502 633
rect 1572 671 1606 705
rect 1572 599 1606 633
rect 1676 671 1710 705
rect 1676 599 1710 633
rect 1780 671 1814 705
rect 1780 599 1814 633
rect 1884 671 1918 705
rect 1884 599 1918 633
rect 1988 671 2022 705
rect 1988 599 2022 633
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
rect 3678 425 3760 456
rect 3678 391 3702 425
rect 3736 391 3760 425
rect 3678 353 3760 391
rect 3678 319 3702 353
rect 3736 319 3760 353
rect 3678 288 3760 319
<< nsubdiff >>
rect 2962 710 3044 734
rect 2962 676 2986 710
rect 3020 676 3044 710
rect 2962 638 3044 676
rect 2962 604 2986 638
rect 3020 604 3044 638
rect 2962 580 3044 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
rect 312 391 346 425
rect 312 319 346 353
rect 3702 391 3736 425
rect 3702 319 3736 353
<< nsubdiffcont >>
rect 2986 676 3020 710
rect 2986 604 3020 638
<< poly >>
rect 78 810 1973 820
rect 78 776 94 810
rect 128 776 1973 810
rect 78 766 1973 776
rect 78 738 144 766
rect 78 704 94 738
rect 128 704 144 738
rect 685 736 725 766
rect 789 736 829 766
rect 893 736 933 766
rect 997 736 1037 766
rect 1101 736 1141 766
rect 1205 736 1245 766
rect 1309 736 1349 766
rect 1413 736 1453 766
rect 1517 736 1557 766
rect 1621 736 1661 766
rect 1725 736 1765 766
rect 1829 736 1869 766
rect 1933 736 1973 766
rect 78 694 144 704
rect 685 538 725 568
rect 789 538 829 568
rect 893 538 933 568
rect 997 538 1037 568
rect 1101 538 1141 568
rect 1205 538 1245 568
rect 1309 538 1349 568
rect 1413 538 1453 568
rect 1517 538 1557 568
rect 1621 538 1661 568
rect 1725 538 1765 568
rect 1829 538 1869 568
rect 1933 538 1973 568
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
rect 1763 456 1797 486
rect 2251 456 2285 486
rect 2349 456 2383 486
rect 2447 456 2481 486
rect 2545 456 2579 486
rect 2643 456 2677 486
rect 2741 456 2775 486
rect 2839 456 2873 486
rect 2937 456 2971 486
rect 3035 456 3069 486
rect 3133 456 3167 486
rect 3231 456 3265 486
rect 3329 456 3363 486
rect 3427 456 3461 486
rect 3525 456 3559 486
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
rect 1763 258 1797 288
rect 296 227 1797 258
rect 296 193 312 227
rect 346 204 1797 227
rect 2251 258 2285 288
rect 2349 258 2383 288
rect 2447 258 2481 288
rect 2545 258 2579 288
rect 2643 258 2677 288
rect 2741 258 2775 288
rect 2839 258 2873 288
rect 2937 258 2971 288
rect 3035 258 3069 288
rect 3133 258 3167 288
rect 3231 258 3265 288
rect 3329 258 3363 288
rect 3427 258 3461 288
rect 3525 258 3559 288
rect 2251 227 3752 258
rect 2251 204 3702 227
rect 346 193 362 204
rect 296 155 362 193
rect 296 121 312 155
rect 346 121 362 155
rect 296 90 362 121
rect 3686 193 3702 204
rect 3736 193 3752 227
rect 3686 155 3752 193
rect 3686 121 3702 155
rect 3736 121 3752 155
rect 3686 90 3752 121
<< polycont >>
rect 94 776 128 810
rect 94 704 128 738
rect 312 193 346 227
rect 312 121 346 155
rect 3702 193 3736 227
rect 3702 121 3736 155
<< locali >>
rect 0 2193 4048 2196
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
rect 4019 2159 4048 2193
rect 0 2156 4048 2159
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
rect 737 705 777 721
rect 737 671 740 705
rect 774 671 777 705
rect 737 633 777 671
rect 737 599 740 633
rect 774 599 777 633
rect 737 530 777 599
rect 841 705 881 2156
rect 841 671 844 705
rect 878 671 881 705
rect 841 633 881 671
rect 841 599 844 633
rect 878 599 881 633
rect 841 583 881 599
rect 945 705 985 721
rect 945 671 948 705
rect 982 671 985 705
rect 945 633 985 671
rect 945 599 948 633
rect 982 599 985 633
rect 945 530 985 599
rect 1049 705 1089 2156
rect 1049 671 1052 705
rect 1086 671 1089 705
rect 1049 633 1089 671
rect 1049 599 1052 633
rect 1086 599 1089 633
rect 1049 583 1089 599
rect 1153 705 1193 721
rect 1153 671 1156 705
rect 1190 671 1193 705
rect 1153 633 1193 671
rect 1153 599 1156 633
rect 1190 599 1193 633
rect 1153 530 1193 599
rect 1257 705 1297 2156
rect 1257 671 1260 705
rect 1294 671 1297 705
rect 1257 633 1297 671
rect 1257 599 1260 633
rect 1294 599 1297 633
rect 1257 583 1297 599
rect 1361 705 1401 721
rect 1361 671 1364 705
rect 1398 671 1401 705
rect 1361 633 1401 671
rect 1361 599 1364 633
rect 1398 599 1401 633
rect 1361 530 1401 599
rect 1465 705 1505 2156
rect 1465 671 1468 705
rect 1502 671 1505 705
rect 1465 633 1505 671
rect 1465 599 1468 633
rect 1502 599 1505 633
rect 1465 583 1505 599
rect 1569 705 1609 721
rect 1569 671 1572 705
rect 1606 671 1609 705
rect 1569 633 1609 671
rect 1569 599 1572 633
rect 1606 599 1609 633
rect 1569 530 1609 599
rect 1673 705 1713 2156
rect 1673 671 1676 705
rect 1710 671 1713 705
rect 1673 633 1713 671
rect 1673 599 1676 633
rect 1710 599 1713 633
rect 1673 583 1713 599
rect 1777 705 1817 721
rect 1777 671 1780 705
rect 1814 671 1817 705
rect 1777 633 1817 671
rect 1777 599 1780 633
rect 1814 599 1817 633
rect 1777 530 1817 599
rect 1881 705 1921 2156
rect 1881 671 1884 705
rect 1918 671 1921 705
rect 1881 633 1921 671
rect 1881 599 1884 633
rect 1918 599 1921 633
rect 1881 583 1921 599
rect 1985 705 2025 721
rect 1985 671 1988 705
rect 2022 671 2025 705
rect 1985 633 2025 671
rect 1985 599 1988 633
rect 2022 599 2025 633
rect 1985 530 2025 599
rect 2297 530 2337 880
rect 2983 710 3023 2156
rect 2983 676 2986 710
rect 3020 676 3023 710
rect 2983 638 3023 676
rect 2983 604 2986 638
rect 3020 604 3023 638
rect 2983 574 3023 604
rect 535 480 3513 530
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
rect 1809 425 1849 441
rect 1809 391 1812 425
rect 1846 391 1849 425
rect 1809 353 1849 391
rect 1809 319 1812 353
rect 1846 319 1849 353
rect 1809 20 1849 319
rect 2199 425 2239 441
rect 2199 391 2202 425
rect 2236 391 2239 425
rect 2199 353 2239 391
rect 2199 319 2202 353
rect 2236 319 2239 353
rect 2199 20 2239 319
rect 2297 425 2337 480
rect 2297 391 2300 425
rect 2334 391 2337 425
rect 2297 353 2337 391
rect 2297 319 2300 353
rect 2334 319 2337 353
rect 2297 303 2337 319
rect 2395 425 2435 441
rect 2395 391 2398 425
rect 2432 391 2435 425
rect 2395 353 2435 391
rect 2395 319 2398 353
rect 2432 319 2435 353
rect 2395 20 2435 319
rect 2493 425 2533 480
rect 2493 391 2496 425
rect 2530 391 2533 425
rect 2493 353 2533 391
rect 2493 319 2496 353
rect 2530 319 2533 353
rect 2493 303 2533 319
rect 2591 425 2631 441
rect 2591 391 2594 425
rect 2628 391 2631 425
rect 2591 353 2631 391
rect 2591 319 2594 353
rect 2628 319 2631 353
rect 2591 20 2631 319
rect 2689 425 2729 480
rect 2689 391 2692 425
rect 2726 391 2729 425
rect 2689 353 2729 391
rect 2689 319 2692 353
rect 2726 319 2729 353
rect 2689 303 2729 319
rect 2787 425 2827 441
rect 2787 391 2790 425
rect 2824 391 2827 425
rect 2787 353 2827 391
rect 2787 319 2790 353
rect 2824 319 2827 353
rect 2787 20 2827 319
rect 2885 425 2925 480
rect 2885 391 2888 425
rect 2922 391 2925 425
rect 2885 353 2925 391
rect 2885 319 2888 353
rect 2922 319 2925 353
rect 2885 303 2925 319
rect 2983 425 3023 441
rect 2983 391 2986 425
rect 3020 391 3023 425
rect 2983 353 3023 391
rect 2983 319 2986 353
rect 3020 319 3023 353
rect 2983 20 3023 319
rect 3081 425 3121 480
rect 3081 391 3084 425
rect 3118 391 3121 425
rect 3081 353 3121 391
rect 3081 319 3084 353
rect 3118 319 3121 353
rect 3081 303 3121 319
rect 3179 425 3219 441
rect 3179 391 3182 425
rect 3216 391 3219 425
rect 3179 353 3219 391
rect 3179 319 3182 353
rect 3216 319 3219 353
rect 3179 20 3219 319
rect 3277 425 3317 480
rect 3277 391 3280 425
rect 3314 391 3317 425
rect 3277 353 3317 391
rect 3277 319 3280 353
rect 3314 319 3317 353
rect 3277 303 3317 319
rect 3375 425 3415 441
rect 3375 391 3378 425
rect 3412 391 3415 425
rect 3375 353 3415 391
rect 3375 319 3378 353
rect 3412 319 3415 353
rect 3375 20 3415 319
rect 3473 425 3513 480
rect 3473 391 3476 425
rect 3510 391 3513 425
rect 3473 353 3513 391
rect 3473 319 3476 353
rect 3510 319 3513 353
rect 3473 303 3513 319
rect 3571 425 3611 441
rect 3571 391 3574 425
rect 3608 391 3611 425
rect 3571 353 3611 391
rect 3571 319 3574 353
rect 3608 319 3611 353
rect 3571 20 3611 319
rect 3699 425 3739 880
rect 3699 391 3702 425
rect 3736 391 3739 425
rect 3699 353 3739 391
rect 3699 319 3702 353
rect 3736 319 3739 353
rect 3699 227 3739 319
rect 3699 193 3702 227
rect 3736 193 3739 227
rect 3699 155 3739 193
rect 3699 121 3702 155
rect 3736 121 3739 155
rect 3699 105 3739 121
rect 0 17 4048 20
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
rect 4019 -17 4048 17
rect 0 -20 4048 -17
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
<< metal1 >>
rect 0 2193 4048 2224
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
rect 4019 2159 4048 2193
rect 0 2128 4048 2159
rect 0 17 4048 48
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
rect 4019 -17 4048 17
rect 0 -48 4048 -17
<< labels >>
rlabel locali 309 800 349 880 0 A
port 1 nsew signal input
rlabel locali 3699 800 3739 880 0 B
port 2 nsew signal input
rlabel locali 2297 800 2337 880 0 Y
port 3 nsew signal output
rlabel metal1 0 2128 4048 2224 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 4048 48 0 VGND
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4048 2176
string generator cells/dt_pnor2_1/dt_pnor2_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
