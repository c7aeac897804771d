# twiller OTA headroom record

Vds less Vdsat of every MOS device of the OTA and its trim DAC was read at the operating point of the loop bench (unity gain, code 64, 100 pF) by `signoff sim sweeps/crossings.toml headroom --schematic`. A device that must saturate and has less than 50 mV is marked LOW. ngspice gives both voltages of a PMOS as positive numbers, and the record takes magnitudes, so either sign convention gives the same headroom.

The record was made by `make headroom` on 2026-12-25 at 02:48 UTC from commit 983238ca8af8 of branch sweeps-work of the project, and the runs took 1 minute. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

## 1 Operating point

The output and reference at each corner are listed below. A corner whose output is more than 50 mV from the reference is not in the working state, and its devices are written as failed.

| corner | out (V) | ref (V) | reached by | state |
|---|---|---|---|---|
| tt | 0.8999 | 0.9000 | op | working |
| ss_cold | 0.9006 | 0.9000 | op | working |
| ff_hot | 0.8985 | 0.9000 | op | working |
| ss_lo | 0.9005 | 0.9000 | op | working |
| ff_lv | 0.8991 | 0.9000 | op | working |
| ss_hot | 0.8998 | 0.9000 | op | working |
| ff_cold | 0.8995 | 0.9000 | op | working |

## 2 Devices below the margin

The devices below have less headroom than the margin, or no figure, at one corner or more. Values are in mV.

| device | type | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold | note |
|---|---|---|---|---|---|---|---|---|---|
| xmb4 | nfet | **22 LOW** | **6 LOW** | **-15 LOW** | **-55 LOW** | **-89 LOW** | **-132 LOW** | 299 |  |
| xmb8 | pfet | **11 LOW** | **-102 LOW** | 170 | **-130 LOW** | **-47 LOW** | **-129 LOW** | 213 |  |
| xmnl | nfet | **-14 LOW** | 120 | **-169 LOW** | 74 | **-85 LOW** | **-98 LOW** | 55 |  |
| xmnr | nfet | **-15 LOW** | 120 | **-172 LOW** | 74 | **-86 LOW** | **-100 LOW** | 55 |  |
| xms2 | nfet | **-37 LOW** | **-10 LOW** | **-71 LOW** | **-14 LOW** | **-66 LOW** | **-53 LOW** | **-22 LOW** |  |
| xmfn | nfet | 167 | **-2 LOW** | 343 | **-12 LOW** | **26 LOW** | **23 LOW** | 321 |  |

## 3 Exceptions

The devices below work as switches or in triode by design and are not flagged.

| devices | count | reason |
|---|---|---|
| xdac.xmip*, xdac.xmin* | 28 | bit inverters of the trim DAC, switching rail to rail |
| xdac.xmsl*, xdac.xmsr* | 14 | steering switches of the trim DAC, fully on or off by their bit |

## 4 Every device

Vds less Vdsat in mV of every device at each corner is listed below.

| device | type | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold | note |
|---|---|---|---|---|---|---|---|---|---|
| xmb1 | nfet | 574 | 644 | 501 | 652 | 492 | 529 | 615 |  |
| xmb2 | nfet | 424 | 234 | 596 | 187 | 324 | 261 | 589 |  |
| xmb3 | pfet | 1031 | 1144 | 905 | 1151 | 892 | 919 | 1127 |  |
| xmb4 | nfet | **22 LOW** | **6 LOW** | **-15 LOW** | **-55 LOW** | **-89 LOW** | **-132 LOW** | 299 |  |
| xmb5 | pfet | 1018 | 1084 | 947 | 1092 | 898 | 921 | 1076 |  |
| xmb6 | pfet | 701 | 583 | 777 | 518 | 537 | 420 | 962 |  |
| xmb7 | nfet | 595 | 663 | 531 | 673 | 512 | 558 | 628 |  |
| xmb8 | pfet | **11 LOW** | **-102 LOW** | 170 | **-130 LOW** | **-47 LOW** | **-129 LOW** | 213 |  |
| xmb9 | nfet | 708 | 772 | 626 | 773 | 608 | 649 | 752 |  |
| xmb10 | nfet | 569 | 630 | 493 | 632 | 482 | 517 | 611 |  |
| xmb11 | pfet | 701 | 583 | 777 | 518 | 537 | 420 | 962 |  |
| xmb12 | nfet | 595 | 663 | 531 | 673 | 512 | 558 | 628 |  |
| xmt | nfet | 243 | 249 | 217 | 219 | 269 | 210 | 269 |  |
| xm1a | nfet | 909 | 904 | 854 | 922 | 641 | 703 | 1203 |  |
| xm1b | nfet | 909 | 904 | 856 | 922 | 642 | 704 | 1203 |  |
| xmtl | pfet | 269 | 202 | 378 | 174 | 255 | 218 | 220 |  |
| xmtr | pfet | 269 | 202 | 380 | 174 | 256 | 220 | 220 |  |
| xmcl | pfet | 508 | 577 | 327 | 501 | 298 | 213 | 871 |  |
| xmcr | pfet | 612 | 531 | 645 | 501 | 489 | 425 | 891 |  |
| xmncl | nfet | 472 | 436 | 511 | 485 | 437 | 474 | 472 |  |
| xmnl | nfet | **-14 LOW** | 120 | **-169 LOW** | 74 | **-85 LOW** | **-98 LOW** | 55 |  |
| xmncr | nfet | 368 | 481 | 193 | 485 | 246 | 262 | 452 |  |
| xmnr | nfet | **-15 LOW** | 120 | **-172 LOW** | 74 | **-86 LOW** | **-100 LOW** | 55 |  |
| xmrp | nfet | 505 | 515 | 412 | 481 | 397 | 362 | 573 |  |
| xmrpc | nfet | 488 | 495 | 478 | 505 | 356 | 354 | 771 |  |
| xmrps | nfet | 68 | 71 | 65 | 75 | 54 | 80 | 59 |  |
| xmg1 | nfet | 505 | 515 | 412 | 481 | 397 | 362 | 573 |  |
| xmgc1 | nfet | 488 | 495 | 476 | 505 | 355 | 352 | 771 |  |
| xmg2 | nfet | 505 | 515 | 412 | 481 | 397 | 363 | 573 |  |
| xmgc2 | nfet | 514 | 573 | 474 | 560 | 368 | 364 | 817 |  |
| xmgs | nfet | 68 | 70 | 65 | 75 | 54 | 80 | 59 |  |
| xm2 | nfet | 502 | 216 | 830 | 176 | 489 | 391 | 624 |  |
| xmp2d | pfet | 1028 | 1155 | 875 | 1162 | 870 | 909 | 1130 |  |
| xmp2o | pfet | 238 | 82 | 437 | 75 | 272 | 218 | 157 |  |
| xmp2i | pfet | 230 | 113 | 366 | 108 | 229 | 194 | 163 |  |
| xmp2c | pfet | 585 | 573 | 544 | 524 | 418 | 374 | 887 |  |
| xms2c | nfet | 414 | 510 | 302 | 497 | 332 | 323 | 493 |  |
| xms2 | nfet | **-37 LOW** | **-10 LOW** | **-71 LOW** | **-14 LOW** | **-66 LOW** | **-53 LOW** | **-22 LOW** |  |
| xmft | nfet | 217 | 219 | 191 | 187 | 242 | 176 | 247 |  |
| xmfp | nfet | 1353 | 1240 | 1464 | 1250 | 1095 | 1138 | 1564 |  |
| xmfn | nfet | 167 | **-2 LOW** | 343 | **-12 LOW** | **26 LOW** | **23 LOW** | 321 |  |
| xmfd | pfet | 1016 | 1127 | 889 | 1133 | 875 | 903 | 1112 |  |
| xmfo | pfet | 934 | 784 | 1066 | 750 | 779 | 715 | 1146 |  |
| xmon | nfet | 803 | 837 | 755 | 828 | 778 | 768 | 831 |  |
| xmop | pfet | 788 | 638 | 931 | 626 | 592 | 581 | 992 |  |
| xmqp | pfet | 934 | 1069 | 782 | 1076 | 769 | 808 | 1042 |  |
| xmqn | nfet | 568 | 340 | 786 | 299 | 501 | 429 | 710 |  |
| xmdr | pfet | 271 | 79 | 459 | 86 | 308 | 298 | 178 |  |
| xmdrc | pfet | 675 | 610 | 690 | 572 | 546 | 509 | 954 |  |
| xdac.xmr0 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr1 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr2 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr3 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr4 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr5 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr6 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr7 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr8 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr9 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr10 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr11 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr12 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr13 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr14 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmr15 | nfet | 439 | 539 | 340 | 544 | 327 | 369 | 490 |  |
| xdac.xmip0a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin0a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip0b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin0b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl0 | nfet | 204 | 437 | -41 | 450 | 39 | 184 | 308 | exception |
| xdac.xmsr0 | nfet | 204 | 437 | -44 | 450 | 38 | 182 | 308 | exception |
| xdac.xmc0 | nfet | 710 | 521 | 829 | 486 | 607 | 431 | 964 |  |
| xdac.xmu0_0 | nfet | 319 | 234 | 424 | 264 | 368 | 411 | 257 |  |
| xdac.xmip1a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin1a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip1b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin1b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl1 | nfet | 226 | 455 | -28 | 468 | 64 | 207 | 326 | exception |
| xdac.xmsr1 | nfet | 225 | 455 | -31 | 468 | 62 | 206 | 326 | exception |
| xdac.xmc1 | nfet | 711 | 521 | 843 | 485 | 610 | 435 | 964 |  |
| xdac.xmu1_0 | nfet | 295 | 214 | 395 | 244 | 340 | 382 | 238 |  |
| xdac.xmu1_1 | nfet | 295 | 214 | 395 | 244 | 340 | 382 | 238 |  |
| xdac.xmip2a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin2a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip2b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin2b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl2 | nfet | 247 | 474 | -10 | 488 | 89 | 232 | 345 | exception |
| xdac.xmsr2 | nfet | 246 | 474 | -13 | 487 | 87 | 230 | 345 | exception |
| xdac.xmc2 | nfet | 711 | 519 | 852 | 483 | 611 | 437 | 963 |  |
| xdac.xmu2_0 | nfet | 271 | 194 | 365 | 224 | 310 | 351 | 217 |  |
| xdac.xmu2_1 | nfet | 271 | 194 | 365 | 224 | 310 | 351 | 217 |  |
| xdac.xmu2_2 | nfet | 271 | 194 | 365 | 224 | 310 | 351 | 217 |  |
| xdac.xmu2_3 | nfet | 271 | 194 | 365 | 224 | 310 | 351 | 217 |  |
| xdac.xmip3a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin3a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip3b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin3b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl3 | nfet | 270 | 495 | 13 | 509 | 115 | 257 | 365 | exception |
| xdac.xmsr3 | nfet | 269 | 494 | 8 | 508 | 113 | 255 | 364 | exception |
| xdac.xmc3 | nfet | 708 | 514 | 854 | 477 | 610 | 436 | 961 |  |
| xdac.xmu3_0 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmu3_1 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmu3_2 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmu3_3 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmu3_4 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmu3_5 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmu3_6 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmu3_7 | nfet | 245 | 173 | 334 | 203 | 279 | 320 | 196 |  |
| xdac.xmip4a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin4a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip4b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin4b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl4 | nfet | 294 | 517 | 38 | 531 | 143 | 284 | 386 | exception |
| xdac.xmsr4 | nfet | 292 | 516 | 33 | 530 | 140 | 280 | 385 | exception |
| xdac.xmc4 | nfet | 701 | 505 | 849 | 466 | 605 | 431 | 956 |  |
| xdac.xmu4_0 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_1 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_2 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_3 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_4 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_5 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_6 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_7 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_8 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_9 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_10 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_11 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_12 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_13 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_14 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmu4_15 | nfet | 219 | 151 | 302 | 180 | 248 | 288 | 173 |  |
| xdac.xmip5a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin5a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip5b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin5b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl5 | nfet | 320 | 541 | 67 | 556 | 172 | 312 | 408 | exception |
| xdac.xmsr5 | nfet | 316 | 539 | 58 | 553 | 167 | 306 | 406 | exception |
| xdac.xmc5 | nfet | 690 | 491 | 838 | 451 | 595 | 419 | 946 |  |
| xdac.xmu5_0 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_1 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_2 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_3 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_4 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_5 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_6 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_7 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_8 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_9 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_10 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_11 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_12 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_13 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_14 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_15 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_16 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_17 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_18 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_19 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_20 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_21 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_22 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_23 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_24 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_25 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_26 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_27 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_28 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_29 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_30 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmu5_31 | nfet | 190 | 127 | 268 | 156 | 215 | 255 | 148 |  |
| xdac.xmip6a | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin6a | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmip6b | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin6b | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmsl6 | nfet | 341 | 562 | 86 | 576 | 195 | 334 | 429 | exception |
| xdac.xmsr6 | nfet | 347 | 567 | 95 | 582 | 201 | 342 | 433 | exception |
| xdac.xmc6 | nfet | 672 | 472 | 819 | 430 | 579 | 399 | 933 |  |
| xdac.xmu6_0 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_1 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_2 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_3 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_4 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_5 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_6 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_7 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_8 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_9 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_10 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_11 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_12 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_13 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_14 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_15 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_16 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_17 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_18 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_19 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_20 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_21 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_22 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_23 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_24 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_25 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_26 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_27 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_28 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_29 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_30 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_31 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_32 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_33 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_34 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_35 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_36 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_37 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_38 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_39 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_40 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_41 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_42 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_43 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_44 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_45 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_46 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_47 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_48 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_49 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_50 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_51 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_52 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_53 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_54 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_55 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_56 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_57 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_58 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_59 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_60 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_61 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_62 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
| xdac.xmu6_63 | nfet | 159 | 101 | 230 | 128 | 179 | 219 | 121 |  |
