magic
tech sky130A
magscale 1 2
timestamp 1797854651
<< checkpaint >>
rect -1044 1261 5368 1788
rect -1260 -1044 5368 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 4324 744
<< nwell >>
rect -90 528 4414 834
rect -90 216 216 528
rect 2028 216 2296 528
rect 4108 216 4414 528
rect -90 -90 4414 216
<< pwell >>
rect 216 216 2028 528
rect 2296 216 4108 528
<< pmos >>
rect 685 608 725 736
rect 789 608 829 736
rect 893 608 933 736
rect 997 608 1037 736
rect 1101 608 1141 736
rect 1205 608 1245 736
rect 1309 608 1349 736
rect 1413 608 1453 736
rect 1517 608 1557 736
rect 1621 608 1661 736
rect 1725 608 1765 736
rect 1829 608 1869 736
rect 1933 608 1973 736
rect 2037 608 2077 736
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
rect 1861 288 1895 456
rect 2429 288 2463 456
rect 2527 288 2561 456
rect 2625 288 2659 456
rect 2723 288 2757 456
rect 2821 288 2855 456
rect 2919 288 2953 456
rect 3017 288 3051 456
rect 3115 288 3149 456
rect 3213 288 3247 456
rect 3311 288 3345 456
rect 3409 288 3443 456
rect 3507 288 3541 456
rect 3605 288 3639 456
rect 3703 288 3737 456
rect 3801 288 3835 456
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
rect 1797 425 1861 456
rect 1797 391 1812 425
rect 1846 391 1861 425
rect 1797 353 1861 391
rect 1797 319 1812 353
rect 1846 319 1861 353
rect 1797 288 1861 319
rect 1895 425 1956 456
rect 1895 391 1910 425
rect 1944 391 1956 425
rect 1895 353 1956 391
rect 1895 319 1910 353
rect 1944 319 1956 353
rect 1895 288 1956 319
rect 2368 425 2429 456
rect 2368 391 2380 425
rect 2414 391 2429 425
rect 2368 353 2429 391
rect 2368 319 2380 353
rect 2414 319 2429 353
rect 2368 288 2429 319
rect 2463 425 2527 456
rect 2463 391 2478 425
rect 2512 391 2527 425
rect 2463 353 2527 391
rect 2463 319 2478 353
rect 2512 319 2527 353
rect 2463 288 2527 319
rect 2561 425 2625 456
rect 2561 391 2576 425
rect 2610 391 2625 425
rect 2561 353 2625 391
rect 2561 319 2576 353
rect 2610 319 2625 353
rect 2561 288 2625 319
rect 2659 425 2723 456
rect 2659 391 2674 425
rect 2708 391 2723 425
rect 2659 353 2723 391
rect 2659 319 2674 353
rect 2708 319 2723 353
rect 2659 288 2723 319
rect 2757 425 2821 456
rect 2757 391 2772 425
rect 2806 391 2821 425
rect 2757 353 2821 391
rect 2757 319 2772 353
rect 2806 319 2821 353
rect 2757 288 2821 319
rect 2855 425 2919 456
rect 2855 391 2870 425
rect 2904 391 2919 425
rect 2855 353 2919 391
rect 2855 319 2870 353
rect 2904 319 2919 353
rect 2855 288 2919 319
rect 2953 425 3017 456
rect 2953 391 2968 425
rect 3002 391 3017 425
rect 2953 353 3017 391
rect 2953 319 2968 353
rect 3002 319 3017 353
rect 2953 288 3017 319
rect 3051 425 3115 456
rect 3051 391 3066 425
rect 3100 391 3115 425
rect 3051 353 3115 391
rect 3051 319 3066 353
rect 3100 319 3115 353
rect 3051 288 3115 319
rect 3149 425 3213 456
rect 3149 391 3164 425
rect 3198 391 3213 425
rect 3149 353 3213 391
rect 3149 319 3164 353
rect 3198 319 3213 353
rect 3149 288 3213 319
rect 3247 425 3311 456
rect 3247 391 3262 425
rect 3296 391 3311 425
rect 3247 353 3311 391
rect 3247 319 3262 353
rect 3296 319 3311 353
rect 3247 288 3311 319
rect 3345 425 3409 456
rect 3345 391 3360 425
rect 3394 391 3409 425
rect 3345 353 3409 391
rect 3345 319 3360 353
rect 3394 319 3409 353
rect 3345 288 3409 319
rect 3443 425 3507 456
rect 3443 391 3458 425
rect 3492 391 3507 425
rect 3443 353 3507 391
rect 3443 319 3458 353
rect 3492 319 3507 353
rect 3443 288 3507 319
rect 3541 425 3605 456
rect 3541 391 3556 425
rect 3590 391 3605 425
rect 3541 353 3605 391
rect 3541 319 3556 353
rect 3590 319 3605 353
rect 3541 288 3605 319
rect 3639 425 3703 456
rect 3639 391 3654 425
rect 3688 391 3703 425
rect 3639 353 3703 391
rect 3639 319 3654 353
rect 3688 319 3703 353
rect 3639 288 3703 319
rect 3737 425 3801 456
rect 3737 391 3752 425
rect 3786 391 3801 425
rect 3737 353 3801 391
rect 3737 319 3752 353
rect 3786 319 3801 353
rect 3737 288 3801 319
rect 3835 425 3896 456
rect 3835 391 3850 425
rect 3884 391 3896 425
rect 3835 353 3896 391
rect 3835 319 3850 353
rect 3884 319 3896 353
rect 3835 288 3896 319
<< pdiff >>
rect 624 725 685 736
rect 624 691 636 725
rect 670 691 685 725
rect 624 653 685 691
rect 624 619 636 653
rect 670 619 685 653
rect 624 608 685 619
rect 725 725 789 736
rect 725 691 740 725
rect 774 691 789 725
rect 725 653 789 691
rect 725 619 740 653
rect 774 619 789 653
rect 725 608 789 619
rect 829 725 893 736
rect 829 691 844 725
rect 878 691 893 725
rect 829 653 893 691
rect 829 619 844 653
rect 878 619 893 653
rect 829 608 893 619
rect 933 725 997 736
rect 933 691 948 725
rect 982 691 997 725
rect 933 653 997 691
rect 933 619 948 653
rect 982 619 997 653
rect 933 608 997 619
rect 1037 725 1101 736
rect 1037 691 1052 725
rect 1086 691 1101 725
rect 1037 653 1101 691
rect 1037 619 1052 653
rect 1086 619 1101 653
rect 1037 608 1101 619
rect 1141 725 1205 736
rect 1141 691 1156 725
rect 1190 691 1205 725
rect 1141 653 1205 691
rect 1141 619 1156 653
rect 1190 619 1205 653
rect 1141 608 1205 619
rect 1245 725 1309 736
rect 1245 691 1260 725
rect 1294 691 1309 725
rect 1245 653 1309 691
rect 1245 619 1260 653
rect 1294 619 1309 653
rect 1245 608 1309 619
rect 1349 725 1413 736
rect 1349 691 1364 725
rect 1398 691 1413 725
rect 1349 653 1413 691
rect 1349 619 1364 653
rect 1398 619 1413 653
rect 1349 608 1413 619
rect 1453 725 1517 736
rect 1453 691 1468 725
rect 1502 691 1517 725
rect 1453 653 1517 691
rect 1453 619 1468 653
rect 1502 619 1517 653
rect 1453 608 1517 619
rect 1557 725 1621 736
rect 1557 691 1572 725
rect 1606 691 1621 725
rect 1557 653 1621 691
rect 1557 619 1572 653
rect 1606 619 1621 653
rect 1557 608 1621 619
rect 1661 725 1725 736
rect 1661 691 1676 725
rect 1710 691 1725 725
rect 1661 653 1725 691
rect 1661 619 1676 653
rect 1710 619 1725 653
rect 1661 608 1725 619
rect 1765 725 1829 736
rect 1765 691 1780 725
rect 1814 691 1829 725
rect 1765 653 1829 691
rect 1765 619 1780 653
rect 1814 619 1829 653
rect 1765 608 1829 619
rect 1869 725 1933 736
rect 1869 691 1884 725
rect 1918 691 1933 725
rect 1869 653 1933 691
rect 1869 619 1884 653
rect 1918 619 1933 653
rect 1869 608 1933 619
rect 1973 725 2037 736
rect 1973 691 1988 725
rect 2022 691 2037 725
rect 1973 653 2037 691
rect 1973 619 1988 653
rect 2022 619 2037 653
rect 1973 608 2037 619
rect 2077 725 2138 736
rect 2077 691 2092 725
rect 2126 691 2138 725
rect 2077 653 2138 691
rect 2077 619 2092 653
rect 2126 619 2138 653
rect 2077 608 2138 619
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
rect 1910 391 1944 425
rect 1910 319 1944 353
rect 2380 391 2414 425
rect 2380 319 2414 353
rect 2478 391 2512 425
rect 2478 319 2512 353
rect 2576 391 2610 425
rect 2576 319 2610 353
rect 2674 391 2708 425
rect 2674 319 2708 353
rect 2772 391 2806 425
rect 2772 319 2806 353
rect 2870 391 2904 425
rect 2870 319 2904 353
rect 2968 391 3002 425
rect 2968 319 3002 353
rect 3066 391 3100 425
rect 3066 319 3100 353
rect 3164 391 3198 425
rect 3164 319 3198 353
rect 3262 391 3296 425
rect 3262 319 3296 353
rect 3360 391 3394 425
rect 3360 319 3394 353
rect 3458 391 3492 425
rect 3458 319 3492 353
rect 3556 391 3590 425
rect 3556 319 3590 353
rect 3654 391 3688 425
rect 3654 319 3688 353
rect 3752 391 3786 425
rect 3752 319 3786 353
rect 3850 391 3884 425
rect 3850 319 3884 353
<< pdiffc >>
rect 636 691 670 725
rect 636 619 670 653
rect 740 691 774 725
rect 740 619 774 653
rect 844 691 878 725
rect 844 619 878 653
rect 948 691 982 725
rect 948 619 982 653
rect 1052 691 1086 725
rect 1052 619 1086 653
rect 1156 691 1190 725
rect 1156 619 1190 653
rect 1260 691 1294 725
rect 1260 619 1294 653
rect 1364 691 1398 725
rect 1364 619 1398 653
rect 1468 691 1502 725
rect 1468 619 1502 653
rect 1572 691 1606 725
rect 1572 619 1606 653
rect 1676 691 1710 725
rect 1676 619 1710 653
rect 1780 691 1814 725
rect 1780 619 1814 653
rect 1884 691 1918 725
rect 1884 619 1918 653
rect 1988 691 2022 725
rect 1988 619 2022 653
rect 2092 691 2126 725
rect 2092 619 2126 653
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
rect 3954 425 4036 456
rect 3954 391 3978 425
rect 4012 391 4036 425
rect 3954 353 4036 391
rect 3954 319 3978 353
rect 4012 319 4036 353
rect 3954 288 4036 319
<< nsubdiff >>
rect 3238 710 3320 734
rect 3238 676 3262 710
rect 3296 676 3320 710
rect 3238 638 3320 676
rect 3238 604 3262 638
rect 3296 604 3320 638
rect 3238 580 3320 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
rect 312 391 346 425
rect 312 319 346 353
rect 3978 391 4012 425
rect 3978 319 4012 353
<< nsubdiffcont >>
rect 3262 676 3296 710
rect 3262 604 3296 638
<< poly >>
rect 78 810 2077 820
rect 78 776 94 810
rect 128 776 2077 810
rect 78 766 2077 776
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
rect 2037 736 2077 766
rect 78 694 144 704
rect 685 578 725 608
rect 789 578 829 608
rect 893 578 933 608
rect 997 578 1037 608
rect 1101 578 1141 608
rect 1205 578 1245 608
rect 1309 578 1349 608
rect 1413 578 1453 608
rect 1517 578 1557 608
rect 1621 578 1661 608
rect 1725 578 1765 608
rect 1829 578 1869 608
rect 1933 578 1973 608
rect 2037 578 2077 608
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
rect 1861 456 1895 486
rect 2429 456 2463 486
rect 2527 456 2561 486
rect 2625 456 2659 486
rect 2723 456 2757 486
rect 2821 456 2855 486
rect 2919 456 2953 486
rect 3017 456 3051 486
rect 3115 456 3149 486
rect 3213 456 3247 486
rect 3311 456 3345 486
rect 3409 456 3443 486
rect 3507 456 3541 486
rect 3605 456 3639 486
rect 3703 456 3737 486
rect 3801 456 3835 486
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
rect 1861 258 1895 288
rect 296 227 1895 258
rect 296 193 312 227
rect 346 204 1895 227
rect 2429 258 2463 288
rect 2527 258 2561 288
rect 2625 258 2659 288
rect 2723 258 2757 288
rect 2821 258 2855 288
rect 2919 258 2953 288
rect 3017 258 3051 288
rect 3115 258 3149 288
rect 3213 258 3247 288
rect 3311 258 3345 288
rect 3409 258 3443 288
rect 3507 258 3541 288
rect 3605 258 3639 288
rect 3703 258 3737 288
rect 3801 258 3835 288
rect 2429 227 4028 258
rect 2429 204 3978 227
rect 346 193 362 204
rect 296 155 362 193
rect 296 121 312 155
rect 346 121 362 155
rect 296 90 362 121
rect 3962 193 3978 204
rect 4012 193 4028 227
rect 3962 155 4028 193
rect 3962 121 3978 155
rect 4012 121 4028 155
rect 3962 90 4028 121
<< polycont >>
rect 94 776 128 810
rect 94 704 128 738
rect 312 193 346 227
rect 312 121 346 155
rect 3978 193 4012 227
rect 3978 121 4012 155
<< locali >>
rect 0 2193 4324 2196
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
rect 4295 2159 4324 2193
rect 0 2156 4324 2159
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
rect 633 725 673 2156
rect 633 691 636 725
rect 670 691 673 725
rect 633 653 673 691
rect 633 619 636 653
rect 670 619 673 653
rect 633 603 673 619
rect 737 725 777 741
rect 737 691 740 725
rect 774 691 777 725
rect 737 653 777 691
rect 737 619 740 653
rect 774 619 777 653
rect 737 530 777 619
rect 841 725 881 2156
rect 841 691 844 725
rect 878 691 881 725
rect 841 653 881 691
rect 841 619 844 653
rect 878 619 881 653
rect 841 603 881 619
rect 945 725 985 741
rect 945 691 948 725
rect 982 691 985 725
rect 945 653 985 691
rect 945 619 948 653
rect 982 619 985 653
rect 945 530 985 619
rect 1049 725 1089 2156
rect 1049 691 1052 725
rect 1086 691 1089 725
rect 1049 653 1089 691
rect 1049 619 1052 653
rect 1086 619 1089 653
rect 1049 603 1089 619
rect 1153 725 1193 741
rect 1153 691 1156 725
rect 1190 691 1193 725
rect 1153 653 1193 691
rect 1153 619 1156 653
rect 1190 619 1193 653
rect 1153 530 1193 619
rect 1257 725 1297 2156
rect 1257 691 1260 725
rect 1294 691 1297 725
rect 1257 653 1297 691
rect 1257 619 1260 653
rect 1294 619 1297 653
rect 1257 603 1297 619
rect 1361 725 1401 741
rect 1361 691 1364 725
rect 1398 691 1401 725
rect 1361 653 1401 691
rect 1361 619 1364 653
rect 1398 619 1401 653
rect 1361 530 1401 619
rect 1465 725 1505 2156
rect 1465 691 1468 725
rect 1502 691 1505 725
rect 1465 653 1505 691
rect 1465 619 1468 653
rect 1502 619 1505 653
rect 1465 603 1505 619
rect 1569 725 1609 741
rect 1569 691 1572 725
rect 1606 691 1609 725
rect 1569 653 1609 691
rect 1569 619 1572 653
rect 1606 619 1609 653
rect 1569 530 1609 619
rect 1673 725 1713 2156
rect 1673 691 1676 725
rect 1710 691 1713 725
rect 1673 653 1713 691
rect 1673 619 1676 653
rect 1710 619 1713 653
rect 1673 603 1713 619
rect 1777 725 1817 741
rect 1777 691 1780 725
rect 1814 691 1817 725
rect 1777 653 1817 691
rect 1777 619 1780 653
rect 1814 619 1817 653
rect 1777 530 1817 619
rect 1881 725 1921 2156
rect 1881 691 1884 725
rect 1918 691 1921 725
rect 1881 653 1921 691
rect 1881 619 1884 653
rect 1918 619 1921 653
rect 1881 603 1921 619
rect 1985 725 2025 741
rect 1985 691 1988 725
rect 2022 691 2025 725
rect 1985 653 2025 691
rect 1985 619 1988 653
rect 2022 619 2025 653
rect 1985 530 2025 619
rect 2089 725 2129 2156
rect 2089 691 2092 725
rect 2126 691 2129 725
rect 2089 653 2129 691
rect 2089 619 2092 653
rect 2126 619 2129 653
rect 2089 603 2129 619
rect 2377 530 2417 880
rect 3259 710 3299 2156
rect 3259 676 3262 710
rect 3296 676 3299 710
rect 3259 638 3299 676
rect 3259 604 3262 638
rect 3296 604 3299 638
rect 3259 574 3299 604
rect 535 480 3789 530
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
rect 1907 425 1947 480
rect 1907 391 1910 425
rect 1944 391 1947 425
rect 1907 353 1947 391
rect 1907 319 1910 353
rect 1944 319 1947 353
rect 1907 303 1947 319
rect 2377 425 2417 480
rect 2377 391 2380 425
rect 2414 391 2417 425
rect 2377 353 2417 391
rect 2377 319 2380 353
rect 2414 319 2417 353
rect 2377 303 2417 319
rect 2475 425 2515 441
rect 2475 391 2478 425
rect 2512 391 2515 425
rect 2475 353 2515 391
rect 2475 319 2478 353
rect 2512 319 2515 353
rect 2475 20 2515 319
rect 2573 425 2613 480
rect 2573 391 2576 425
rect 2610 391 2613 425
rect 2573 353 2613 391
rect 2573 319 2576 353
rect 2610 319 2613 353
rect 2573 303 2613 319
rect 2671 425 2711 441
rect 2671 391 2674 425
rect 2708 391 2711 425
rect 2671 353 2711 391
rect 2671 319 2674 353
rect 2708 319 2711 353
rect 2671 20 2711 319
rect 2769 425 2809 480
rect 2769 391 2772 425
rect 2806 391 2809 425
rect 2769 353 2809 391
rect 2769 319 2772 353
rect 2806 319 2809 353
rect 2769 303 2809 319
rect 2867 425 2907 441
rect 2867 391 2870 425
rect 2904 391 2907 425
rect 2867 353 2907 391
rect 2867 319 2870 353
rect 2904 319 2907 353
rect 2867 20 2907 319
rect 2965 425 3005 480
rect 2965 391 2968 425
rect 3002 391 3005 425
rect 2965 353 3005 391
rect 2965 319 2968 353
rect 3002 319 3005 353
rect 2965 303 3005 319
rect 3063 425 3103 441
rect 3063 391 3066 425
rect 3100 391 3103 425
rect 3063 353 3103 391
rect 3063 319 3066 353
rect 3100 319 3103 353
rect 3063 20 3103 319
rect 3161 425 3201 480
rect 3161 391 3164 425
rect 3198 391 3201 425
rect 3161 353 3201 391
rect 3161 319 3164 353
rect 3198 319 3201 353
rect 3161 303 3201 319
rect 3259 425 3299 441
rect 3259 391 3262 425
rect 3296 391 3299 425
rect 3259 353 3299 391
rect 3259 319 3262 353
rect 3296 319 3299 353
rect 3259 20 3299 319
rect 3357 425 3397 480
rect 3357 391 3360 425
rect 3394 391 3397 425
rect 3357 353 3397 391
rect 3357 319 3360 353
rect 3394 319 3397 353
rect 3357 303 3397 319
rect 3455 425 3495 441
rect 3455 391 3458 425
rect 3492 391 3495 425
rect 3455 353 3495 391
rect 3455 319 3458 353
rect 3492 319 3495 353
rect 3455 20 3495 319
rect 3553 425 3593 480
rect 3553 391 3556 425
rect 3590 391 3593 425
rect 3553 353 3593 391
rect 3553 319 3556 353
rect 3590 319 3593 353
rect 3553 303 3593 319
rect 3651 425 3691 441
rect 3651 391 3654 425
rect 3688 391 3691 425
rect 3651 353 3691 391
rect 3651 319 3654 353
rect 3688 319 3691 353
rect 3651 20 3691 319
rect 3749 425 3789 480
rect 3749 391 3752 425
rect 3786 391 3789 425
rect 3749 353 3789 391
rect 3749 319 3752 353
rect 3786 319 3789 353
rect 3749 303 3789 319
rect 3847 425 3887 441
rect 3847 391 3850 425
rect 3884 391 3887 425
rect 3847 353 3887 391
rect 3847 319 3850 353
rect 3884 319 3887 353
rect 3847 20 3887 319
rect 3975 425 4015 880
rect 3975 391 3978 425
rect 4012 391 4015 425
rect 3975 353 4015 391
rect 3975 319 3978 353
rect 4012 319 4015 353
rect 3975 227 4015 319
rect 3975 193 3978 227
rect 4012 193 4015 227
rect 3975 155 4015 193
rect 3975 121 3978 155
rect 4012 121 4015 155
rect 3975 105 4015 121
rect 0 17 4324 20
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
rect 4295 -17 4324 17
rect 0 -20 4324 -17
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
<< metal1 >>
rect 0 2193 4324 2224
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
rect 4295 2159 4324 2193
rect 0 2128 4324 2159
rect 0 17 4324 48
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
rect 4295 -17 4324 17
rect 0 -48 4324 -17
<< labels >>
rlabel locali 309 800 349 880 0 A
port 1 nsew signal input
rlabel locali 3975 800 4015 880 0 B
port 2 nsew signal input
rlabel locali 2377 800 2417 880 0 Y
port 3 nsew signal output
rlabel metal1 0 2128 4324 2224 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 4324 48 0 VGND
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4324 2176
string generator cells/dt_pnor2_1/dt_pnor2_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
