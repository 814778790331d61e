magic
tech sky130A
magscale 1 2
timestamp 1797844218
<< checkpaint >>
rect -1044 1261 7024 1788
rect -1260 -1044 7024 1261
rect -1260 -1260 1261 -1044
<< dnwell >>
rect 0 0 5980 744
<< nwell >>
rect 238 1660 756 1960
rect -90 528 6070 834
rect -90 216 216 528
rect 1930 216 2133 528
rect 3847 216 4050 528
rect 5764 216 6070 528
rect -90 -90 6070 216
<< pwell >>
rect 216 216 1930 528
rect 2133 216 3847 528
rect 4050 216 5764 528
<< pmos >>
rect 489 1710 535 1830
rect 599 1710 645 1830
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
rect 2406 288 2440 456
rect 2504 288 2538 456
rect 2602 288 2636 456
rect 2700 288 2734 456
rect 2798 288 2832 456
rect 2896 288 2930 456
rect 2994 288 3028 456
rect 3092 288 3126 456
rect 3190 288 3224 456
rect 3288 288 3322 456
rect 3386 288 3420 456
rect 3484 288 3518 456
rect 3582 288 3616 456
rect 3680 288 3714 456
rect 4183 288 4217 456
rect 4281 288 4315 456
rect 4379 288 4413 456
rect 4477 288 4511 456
rect 4575 288 4609 456
rect 4673 288 4707 456
rect 4771 288 4805 456
rect 4869 288 4903 456
rect 4967 288 5001 456
rect 5065 288 5099 456
rect 5163 288 5197 456
rect 5261 288 5295 456
rect 5359 288 5393 456
rect 5457 288 5491 456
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
rect 2345 425 2406 456
rect 2345 391 2357 425
rect 2391 391 2406 425
rect 2345 353 2406 391
rect 2345 319 2357 353
rect 2391 319 2406 353
rect 2345 288 2406 319
rect 2440 425 2504 456
rect 2440 391 2455 425
rect 2489 391 2504 425
rect 2440 353 2504 391
rect 2440 319 2455 353
rect 2489 319 2504 353
rect 2440 288 2504 319
rect 2538 425 2602 456
rect 2538 391 2553 425
rect 2587 391 2602 425
rect 2538 353 2602 391
rect 2538 319 2553 353
rect 2587 319 2602 353
rect 2538 288 2602 319
rect 2636 425 2700 456
rect 2636 391 2651 425
rect 2685 391 2700 425
rect 2636 353 2700 391
rect 2636 319 2651 353
rect 2685 319 2700 353
rect 2636 288 2700 319
rect 2734 425 2798 456
rect 2734 391 2749 425
rect 2783 391 2798 425
rect 2734 353 2798 391
rect 2734 319 2749 353
rect 2783 319 2798 353
rect 2734 288 2798 319
rect 2832 425 2896 456
rect 2832 391 2847 425
rect 2881 391 2896 425
rect 2832 353 2896 391
rect 2832 319 2847 353
rect 2881 319 2896 353
rect 2832 288 2896 319
rect 2930 425 2994 456
rect 2930 391 2945 425
rect 2979 391 2994 425
rect 2930 353 2994 391
rect 2930 319 2945 353
rect 2979 319 2994 353
rect 2930 288 2994 319
rect 3028 425 3092 456
rect 3028 391 3043 425
rect 3077 391 3092 425
rect 3028 353 3092 391
rect 3028 319 3043 353
rect 3077 319 3092 353
rect 3028 288 3092 319
rect 3126 425 3190 456
rect 3126 391 3141 425
rect 3175 391 3190 425
rect 3126 353 3190 391
rect 3126 319 3141 353
rect 3175 319 3190 353
rect 3126 288 3190 319
rect 3224 425 3288 456
rect 3224 391 3239 425
rect 3273 391 3288 425
rect 3224 353 3288 391
rect 3224 319 3239 353
rect 3273 319 3288 353
rect 3224 288 3288 319
rect 3322 425 3386 456
rect 3322 391 3337 425
rect 3371 391 3386 425
rect 3322 353 3386 391
rect 3322 319 3337 353
rect 3371 319 3386 353
rect 3322 288 3386 319
rect 3420 425 3484 456
rect 3420 391 3435 425
rect 3469 391 3484 425
rect 3420 353 3484 391
rect 3420 319 3435 353
rect 3469 319 3484 353
rect 3420 288 3484 319
rect 3518 425 3582 456
rect 3518 391 3533 425
rect 3567 391 3582 425
rect 3518 353 3582 391
rect 3518 319 3533 353
rect 3567 319 3582 353
rect 3518 288 3582 319
rect 3616 425 3680 456
rect 3616 391 3631 425
rect 3665 391 3680 425
rect 3616 353 3680 391
rect 3616 319 3631 353
rect 3665 319 3680 353
rect 3616 288 3680 319
rect 3714 425 3775 456
rect 3714 391 3729 425
rect 3763 391 3775 425
rect 3714 353 3775 391
rect 3714 319 3729 353
rect 3763 319 3775 353
rect 3714 288 3775 319
rect 4122 425 4183 456
rect 4122 391 4134 425
rect 4168 391 4183 425
rect 4122 353 4183 391
rect 4122 319 4134 353
rect 4168 319 4183 353
rect 4122 288 4183 319
rect 4217 425 4281 456
rect 4217 391 4232 425
rect 4266 391 4281 425
rect 4217 353 4281 391
rect 4217 319 4232 353
rect 4266 319 4281 353
rect 4217 288 4281 319
rect 4315 425 4379 456
rect 4315 391 4330 425
rect 4364 391 4379 425
rect 4315 353 4379 391
rect 4315 319 4330 353
rect 4364 319 4379 353
rect 4315 288 4379 319
rect 4413 425 4477 456
rect 4413 391 4428 425
rect 4462 391 4477 425
rect 4413 353 4477 391
rect 4413 319 4428 353
rect 4462 319 4477 353
rect 4413 288 4477 319
rect 4511 425 4575 456
rect 4511 391 4526 425
rect 4560 391 4575 425
rect 4511 353 4575 391
rect 4511 319 4526 353
rect 4560 319 4575 353
rect 4511 288 4575 319
rect 4609 425 4673 456
rect 4609 391 4624 425
rect 4658 391 4673 425
rect 4609 353 4673 391
rect 4609 319 4624 353
rect 4658 319 4673 353
rect 4609 288 4673 319
rect 4707 425 4771 456
rect 4707 391 4722 425
rect 4756 391 4771 425
rect 4707 353 4771 391
rect 4707 319 4722 353
rect 4756 319 4771 353
rect 4707 288 4771 319
rect 4805 425 4869 456
rect 4805 391 4820 425
rect 4854 391 4869 425
rect 4805 353 4869 391
rect 4805 319 4820 353
rect 4854 319 4869 353
rect 4805 288 4869 319
rect 4903 425 4967 456
rect 4903 391 4918 425
rect 4952 391 4967 425
rect 4903 353 4967 391
rect 4903 319 4918 353
rect 4952 319 4967 353
rect 4903 288 4967 319
rect 5001 425 5065 456
rect 5001 391 5016 425
rect 5050 391 5065 425
rect 5001 353 5065 391
rect 5001 319 5016 353
rect 5050 319 5065 353
rect 5001 288 5065 319
rect 5099 425 5163 456
rect 5099 391 5114 425
rect 5148 391 5163 425
rect 5099 353 5163 391
rect 5099 319 5114 353
rect 5148 319 5163 353
rect 5099 288 5163 319
rect 5197 425 5261 456
rect 5197 391 5212 425
rect 5246 391 5261 425
rect 5197 353 5261 391
rect 5197 319 5212 353
rect 5246 319 5261 353
rect 5197 288 5261 319
rect 5295 425 5359 456
rect 5295 391 5310 425
rect 5344 391 5359 425
rect 5295 353 5359 391
rect 5295 319 5310 353
rect 5344 319 5359 353
rect 5295 288 5359 319
rect 5393 425 5457 456
rect 5393 391 5408 425
rect 5442 391 5457 425
rect 5393 353 5457 391
rect 5393 319 5408 353
rect 5442 319 5457 353
rect 5393 288 5457 319
rect 5491 425 5552 456
rect 5491 391 5506 425
rect 5540 391 5552 425
rect 5491 353 5552 391
rect 5491 319 5506 353
rect 5540 319 5552 353
rect 5491 288 5552 319
<< pdiff >>
rect 428 1787 489 1830
rect 428 1753 440 1787
rect 474 1753 489 1787
rect 428 1710 489 1753
rect 535 1787 599 1830
rect 535 1753 550 1787
rect 584 1753 599 1787
rect 535 1710 599 1753
rect 645 1787 706 1830
rect 645 1753 660 1787
rect 694 1753 706 1787
rect 645 1710 706 1753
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
rect 2357 391 2391 425
rect 2357 319 2391 353
rect 2455 391 2489 425
rect 2455 319 2489 353
rect 2553 391 2587 425
rect 2553 319 2587 353
rect 2651 391 2685 425
rect 2651 319 2685 353
rect 2749 391 2783 425
rect 2749 319 2783 353
rect 2847 391 2881 425
rect 2847 319 2881 353
rect 2945 391 2979 425
rect 2945 319 2979 353
rect 3043 391 3077 425
rect 3043 319 3077 353
rect 3141 391 3175 425
rect 3141 319 3175 353
rect 3239 391 3273 425
rect 3239 319 3273 353
rect 3337 391 3371 425
rect 3337 319 3371 353
rect 3435 391 3469 425
rect 3435 319 3469 353
rect 3533 391 3567 425
rect 3533 319 3567 353
rect 3631 391 3665 425
rect 3631 319 3665 353
rect 3729 391 3763 425
rect 3729 319 3763 353
rect 4134 391 4168 425
rect 4134 319 4168 353
rect 4232 391 4266 425
rect 4232 319 4266 353
rect 4330 391 4364 425
rect 4330 319 4364 353
rect 4428 391 4462 425
rect 4428 319 4462 353
rect 4526 391 4560 425
rect 4526 319 4560 353
rect 4624 391 4658 425
rect 4624 319 4658 353
rect 4722 391 4756 425
rect 4722 319 4756 353
rect 4820 391 4854 425
rect 4820 319 4854 353
rect 4918 391 4952 425
rect 4918 319 4952 353
rect 5016 391 5050 425
rect 5016 319 5050 353
rect 5114 391 5148 425
rect 5114 319 5148 353
rect 5212 391 5246 425
rect 5212 319 5246 353
rect 5310 391 5344 425
rect 5310 319 5344 353
rect 5408 391 5442 425
rect 5408 319 5442 353
rect 5506 391 5540 425
rect 5506 319 5540 353
<< pdiffc >>
rect 440 1753 474 1787
rect 550 1753 584 1787
rect 660 1753 694 1787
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
rect 2205 425 2287 456
rect 2205 391 2229 425
rect 2263 391 2287 425
rect 2205 353 2287 391
rect 2205 319 2229 353
rect 2263 319 2287 353
rect 2205 288 2287 319
rect 5610 425 5692 456
rect 5610 391 5634 425
rect 5668 391 5692 425
rect 5610 353 5692 391
rect 5610 319 5634 353
rect 5668 319 5692 353
rect 5610 288 5692 319
<< nsubdiff >>
rect 288 1863 370 1887
rect 288 1829 312 1863
rect 346 1829 370 1863
rect 288 1791 370 1829
rect 288 1757 312 1791
rect 346 1757 370 1791
rect 288 1733 370 1757
rect 3117 710 3199 734
rect 3117 676 3141 710
rect 3175 676 3199 710
rect 3117 638 3199 676
rect 3117 604 3141 638
rect 3175 604 3199 638
rect 3117 580 3199 604
<< psubdiffcont >>
rect 94 1096 128 1130
rect 94 1024 128 1058
rect 312 391 346 425
rect 312 319 346 353
rect 2229 391 2263 425
rect 2229 319 2263 353
rect 5634 391 5668 425
rect 5634 319 5668 353
<< nsubdiffcont >>
rect 312 1829 346 1863
rect 312 1757 346 1791
rect 3141 676 3175 710
rect 3141 604 3175 638
<< poly >>
rect 489 1830 535 1860
rect 599 1830 645 1860
rect 489 1648 535 1710
rect 599 1648 645 1710
rect 380 1632 645 1648
rect 380 1598 393 1632
rect 427 1598 645 1632
rect 380 1560 645 1598
rect 380 1526 393 1560
rect 427 1526 645 1560
rect 380 1510 645 1526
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
rect 2406 456 2440 486
rect 2504 456 2538 486
rect 2602 456 2636 486
rect 2700 456 2734 486
rect 2798 456 2832 486
rect 2896 456 2930 486
rect 2994 456 3028 486
rect 3092 456 3126 486
rect 3190 456 3224 486
rect 3288 456 3322 486
rect 3386 456 3420 486
rect 3484 456 3518 486
rect 3582 456 3616 486
rect 3680 456 3714 486
rect 4183 456 4217 486
rect 4281 456 4315 486
rect 4379 456 4413 486
rect 4477 456 4511 486
rect 4575 456 4609 486
rect 4673 456 4707 486
rect 4771 456 4805 486
rect 4869 456 4903 486
rect 4967 456 5001 486
rect 5065 456 5099 486
rect 5163 456 5197 486
rect 5261 456 5295 486
rect 5359 456 5393 486
rect 5457 456 5491 486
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
rect 2406 258 2440 288
rect 2504 258 2538 288
rect 2602 258 2636 288
rect 2700 258 2734 288
rect 2798 258 2832 288
rect 2896 258 2930 288
rect 2994 258 3028 288
rect 3092 258 3126 288
rect 3190 258 3224 288
rect 3288 258 3322 288
rect 3386 258 3420 288
rect 3484 258 3518 288
rect 3582 258 3616 288
rect 3680 258 3714 288
rect 296 227 1797 258
rect 296 193 312 227
rect 346 204 1797 227
rect 2213 227 3714 258
rect 346 193 362 204
rect 296 155 362 193
rect 296 121 312 155
rect 346 121 362 155
rect 296 90 362 121
rect 2213 193 2229 227
rect 2263 204 3714 227
rect 4183 258 4217 288
rect 4281 258 4315 288
rect 4379 258 4413 288
rect 4477 258 4511 288
rect 4575 258 4609 288
rect 4673 258 4707 288
rect 4771 258 4805 288
rect 4869 258 4903 288
rect 4967 258 5001 288
rect 5065 258 5099 288
rect 5163 258 5197 288
rect 5261 258 5295 288
rect 5359 258 5393 288
rect 5457 258 5491 288
rect 4183 227 5684 258
rect 4183 204 5634 227
rect 2263 193 2279 204
rect 2213 155 2279 193
rect 2213 121 2229 155
rect 2263 121 2279 155
rect 2213 90 2279 121
rect 5618 193 5634 204
rect 5668 193 5684 227
rect 5618 155 5684 193
rect 5618 121 5634 155
rect 5668 121 5684 155
rect 5618 90 5684 121
<< polycont >>
rect 393 1598 427 1632
rect 393 1526 427 1560
rect 312 193 346 227
rect 312 121 346 155
rect 2229 193 2263 227
rect 2229 121 2263 155
rect 5634 193 5668 227
rect 5634 121 5668 155
<< locali >>
rect 0 2193 5980 2196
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
rect 5215 2159 5273 2193
rect 5307 2159 5365 2193
rect 5399 2159 5457 2193
rect 5491 2159 5549 2193
rect 5583 2159 5641 2193
rect 5675 2159 5733 2193
rect 5767 2159 5825 2193
rect 5859 2159 5917 2193
rect 5951 2159 5980 2193
rect 0 2156 5980 2159
rect 309 1863 349 1879
rect 309 1829 312 1863
rect 346 1829 349 1863
rect 309 1791 349 1829
rect 309 1757 312 1791
rect 346 1757 349 1791
rect 309 1652 349 1757
rect 437 1787 477 2156
rect 437 1753 440 1787
rect 474 1753 477 1787
rect 437 1737 477 1753
rect 547 1787 587 1803
rect 547 1753 550 1787
rect 584 1753 587 1787
rect 547 1660 587 1753
rect 657 1787 697 2156
rect 657 1753 660 1787
rect 694 1753 697 1787
rect 657 1737 697 1753
rect 309 1632 431 1652
rect 309 1598 393 1632
rect 427 1598 431 1632
rect 309 1560 431 1598
rect 309 1546 393 1560
rect 91 1526 393 1546
rect 427 1526 431 1560
rect 91 1506 431 1526
rect 535 1620 587 1660
rect 91 1130 131 1506
rect 91 1096 94 1130
rect 128 1096 131 1130
rect 91 1058 131 1096
rect 91 1024 94 1058
rect 128 1024 131 1058
rect 91 20 131 1024
rect 309 425 349 880
rect 535 530 575 1620
rect 3138 710 3178 2156
rect 3138 676 3141 710
rect 3175 676 3178 710
rect 3138 638 3178 676
rect 3138 604 3141 638
rect 3175 604 3178 638
rect 3138 574 3178 604
rect 535 480 5445 530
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
rect 2226 425 2266 441
rect 2226 391 2229 425
rect 2263 391 2266 425
rect 2226 353 2266 391
rect 2226 319 2229 353
rect 2263 319 2266 353
rect 2226 227 2266 319
rect 2226 193 2229 227
rect 2263 193 2266 227
rect 2226 155 2266 193
rect 2226 121 2229 155
rect 2263 121 2266 155
rect 2226 105 2266 121
rect 2354 425 2394 441
rect 2354 391 2357 425
rect 2391 391 2394 425
rect 2354 353 2394 391
rect 2354 319 2357 353
rect 2391 319 2394 353
rect 2354 20 2394 319
rect 2452 425 2492 480
rect 2452 391 2455 425
rect 2489 391 2492 425
rect 2452 353 2492 391
rect 2452 319 2455 353
rect 2489 319 2492 353
rect 2452 303 2492 319
rect 2550 425 2590 441
rect 2550 391 2553 425
rect 2587 391 2590 425
rect 2550 353 2590 391
rect 2550 319 2553 353
rect 2587 319 2590 353
rect 2550 20 2590 319
rect 2648 425 2688 480
rect 2648 391 2651 425
rect 2685 391 2688 425
rect 2648 353 2688 391
rect 2648 319 2651 353
rect 2685 319 2688 353
rect 2648 303 2688 319
rect 2746 425 2786 441
rect 2746 391 2749 425
rect 2783 391 2786 425
rect 2746 353 2786 391
rect 2746 319 2749 353
rect 2783 319 2786 353
rect 2746 20 2786 319
rect 2844 425 2884 480
rect 2844 391 2847 425
rect 2881 391 2884 425
rect 2844 353 2884 391
rect 2844 319 2847 353
rect 2881 319 2884 353
rect 2844 303 2884 319
rect 2942 425 2982 441
rect 2942 391 2945 425
rect 2979 391 2982 425
rect 2942 353 2982 391
rect 2942 319 2945 353
rect 2979 319 2982 353
rect 2942 20 2982 319
rect 3040 425 3080 480
rect 3040 391 3043 425
rect 3077 391 3080 425
rect 3040 353 3080 391
rect 3040 319 3043 353
rect 3077 319 3080 353
rect 3040 303 3080 319
rect 3138 425 3178 441
rect 3138 391 3141 425
rect 3175 391 3178 425
rect 3138 353 3178 391
rect 3138 319 3141 353
rect 3175 319 3178 353
rect 3138 20 3178 319
rect 3236 425 3276 480
rect 3236 391 3239 425
rect 3273 391 3276 425
rect 3236 353 3276 391
rect 3236 319 3239 353
rect 3273 319 3276 353
rect 3236 303 3276 319
rect 3334 425 3374 441
rect 3334 391 3337 425
rect 3371 391 3374 425
rect 3334 353 3374 391
rect 3334 319 3337 353
rect 3371 319 3374 353
rect 3334 20 3374 319
rect 3432 425 3472 480
rect 3432 391 3435 425
rect 3469 391 3472 425
rect 3432 353 3472 391
rect 3432 319 3435 353
rect 3469 319 3472 353
rect 3432 303 3472 319
rect 3530 425 3570 441
rect 3530 391 3533 425
rect 3567 391 3570 425
rect 3530 353 3570 391
rect 3530 319 3533 353
rect 3567 319 3570 353
rect 3530 20 3570 319
rect 3628 425 3668 480
rect 3628 391 3631 425
rect 3665 391 3668 425
rect 3628 353 3668 391
rect 3628 319 3631 353
rect 3665 319 3668 353
rect 3628 303 3668 319
rect 3726 425 3766 441
rect 3726 391 3729 425
rect 3763 391 3766 425
rect 3726 353 3766 391
rect 3726 319 3729 353
rect 3763 319 3766 353
rect 3726 20 3766 319
rect 4131 425 4171 441
rect 4131 391 4134 425
rect 4168 391 4171 425
rect 4131 353 4171 391
rect 4131 319 4134 353
rect 4168 319 4171 353
rect 4131 20 4171 319
rect 4229 425 4269 480
rect 4229 391 4232 425
rect 4266 391 4269 425
rect 4229 353 4269 391
rect 4229 319 4232 353
rect 4266 319 4269 353
rect 4229 303 4269 319
rect 4327 425 4367 441
rect 4327 391 4330 425
rect 4364 391 4367 425
rect 4327 353 4367 391
rect 4327 319 4330 353
rect 4364 319 4367 353
rect 4327 20 4367 319
rect 4425 425 4465 480
rect 4425 391 4428 425
rect 4462 391 4465 425
rect 4425 353 4465 391
rect 4425 319 4428 353
rect 4462 319 4465 353
rect 4425 303 4465 319
rect 4523 425 4563 441
rect 4523 391 4526 425
rect 4560 391 4563 425
rect 4523 353 4563 391
rect 4523 319 4526 353
rect 4560 319 4563 353
rect 4523 20 4563 319
rect 4621 425 4661 480
rect 4621 391 4624 425
rect 4658 391 4661 425
rect 4621 353 4661 391
rect 4621 319 4624 353
rect 4658 319 4661 353
rect 4621 303 4661 319
rect 4719 425 4759 441
rect 4719 391 4722 425
rect 4756 391 4759 425
rect 4719 353 4759 391
rect 4719 319 4722 353
rect 4756 319 4759 353
rect 4719 20 4759 319
rect 4817 425 4857 480
rect 4817 391 4820 425
rect 4854 391 4857 425
rect 4817 353 4857 391
rect 4817 319 4820 353
rect 4854 319 4857 353
rect 4817 303 4857 319
rect 4915 425 4955 441
rect 4915 391 4918 425
rect 4952 391 4955 425
rect 4915 353 4955 391
rect 4915 319 4918 353
rect 4952 319 4955 353
rect 4915 20 4955 319
rect 5013 425 5053 480
rect 5013 391 5016 425
rect 5050 391 5053 425
rect 5013 353 5053 391
rect 5013 319 5016 353
rect 5050 319 5053 353
rect 5013 303 5053 319
rect 5111 425 5151 441
rect 5111 391 5114 425
rect 5148 391 5151 425
rect 5111 353 5151 391
rect 5111 319 5114 353
rect 5148 319 5151 353
rect 5111 20 5151 319
rect 5209 425 5249 480
rect 5209 391 5212 425
rect 5246 391 5249 425
rect 5209 353 5249 391
rect 5209 319 5212 353
rect 5246 319 5249 353
rect 5209 303 5249 319
rect 5307 425 5347 441
rect 5307 391 5310 425
rect 5344 391 5347 425
rect 5307 353 5347 391
rect 5307 319 5310 353
rect 5344 319 5347 353
rect 5307 20 5347 319
rect 5405 425 5445 480
rect 5405 391 5408 425
rect 5442 391 5445 425
rect 5405 353 5445 391
rect 5405 319 5408 353
rect 5442 319 5445 353
rect 5405 303 5445 319
rect 5503 425 5543 441
rect 5503 391 5506 425
rect 5540 391 5543 425
rect 5503 353 5543 391
rect 5503 319 5506 353
rect 5540 319 5543 353
rect 5503 20 5543 319
rect 5631 425 5671 880
rect 5631 391 5634 425
rect 5668 391 5671 425
rect 5631 353 5671 391
rect 5631 319 5634 353
rect 5668 319 5671 353
rect 5631 227 5671 319
rect 5631 193 5634 227
rect 5668 193 5671 227
rect 5631 155 5671 193
rect 5631 121 5634 155
rect 5668 121 5671 155
rect 5631 105 5671 121
rect 0 17 5980 20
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
rect 5215 -17 5273 17
rect 5307 -17 5365 17
rect 5399 -17 5457 17
rect 5491 -17 5549 17
rect 5583 -17 5641 17
rect 5675 -17 5733 17
rect 5767 -17 5825 17
rect 5859 -17 5917 17
rect 5951 -17 5980 17
rect 0 -20 5980 -17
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
rect 5273 2159 5307 2193
rect 5365 2159 5399 2193
rect 5457 2159 5491 2193
rect 5549 2159 5583 2193
rect 5641 2159 5675 2193
rect 5733 2159 5767 2193
rect 5825 2159 5859 2193
rect 5917 2159 5951 2193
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
rect 5273 -17 5307 17
rect 5365 -17 5399 17
rect 5457 -17 5491 17
rect 5549 -17 5583 17
rect 5641 -17 5675 17
rect 5733 -17 5767 17
rect 5825 -17 5859 17
rect 5917 -17 5951 17
<< metal1 >>
rect 0 2193 5980 2224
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
rect 5215 2159 5273 2193
rect 5307 2159 5365 2193
rect 5399 2159 5457 2193
rect 5491 2159 5549 2193
rect 5583 2159 5641 2193
rect 5675 2159 5733 2193
rect 5767 2159 5825 2193
rect 5859 2159 5917 2193
rect 5951 2159 5980 2193
rect 0 2128 5980 2159
rect 0 17 5980 48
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
rect 5215 -17 5273 17
rect 5307 -17 5365 17
rect 5399 -17 5457 17
rect 5491 -17 5549 17
rect 5583 -17 5641 17
rect 5675 -17 5733 17
rect 5767 -17 5825 17
rect 5859 -17 5917 17
rect 5951 -17 5980 17
rect 0 -48 5980 -17
<< labels >>
rlabel locali 309 800 349 880 0 A
port 1 nsew signal input
rlabel locali 2226 120 2266 200 0 B
port 2 nsew signal input
rlabel locali 5631 800 5671 880 0 C
port 3 nsew signal input
rlabel locali 535 800 575 880 0 Y
port 4 nsew signal output
rlabel metal1 0 2128 5980 2224 0 VPWR
port 5 nsew power bidirectional
rlabel metal1 0 -48 5980 48 0 VGND
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 5980 2176
string generator cells/dt_pnor3_1/dt_pnor3_1.tcl, run by make layout
string LEFclass CORE
string LEFsite reed_slice_site
string LEFsymmetry X Y
<< end >>
