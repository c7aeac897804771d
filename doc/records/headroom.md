# twiller OTA headroom record

Vds less Vdsat of every MOS device of the OTA and its trim DAC was read at the operating point of the loop bench (unity gain, code 64, 100 pF) by `signoff sim sweeps/crossings.toml headroom --schematic`. A device that must saturate and has less than 50 mV is marked LOW. ngspice gives both voltages of a PMOS as positive numbers, and the record takes magnitudes, so either sign convention gives the same headroom.

The record was made by `make headroom` on 2026-12-25 at 05:30 UTC from commit 8aa34b9bb9f3 of branch main, with uncommitted changes to sweeps/headroom.toml of the project, and the runs took 0 minutes. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

## 1 Operating point

The output and reference at each corner are listed below. A corner whose output is more than 50 mV from the reference is not in the working state, and its devices are written as failed.

| corner | out (V) | ref (V) | reached by | state |
|---|---|---|---|---|
| tt | 0.8997 | 0.9000 | op | working |
| ss_cold | 0.9003 | 0.9000 | op | working |
| ff_hot | 0.8991 | 0.9000 | op | working |
| ss_lo | 0.9002 | 0.9000 | op | working |
| ff_lv | 0.8993 | 0.9000 | op | working |
| ss_hot | 0.8999 | 0.9000 | op | working |
| ff_cold | 0.8994 | 0.9000 | op | working |

## 2 Devices below the margin

No device that must saturate is below the margin at any corner.

## 3 Exceptions

The devices below work as switches or in triode by design and are not flagged.

| devices | count | reason |
|---|---|---|
| xdac.xmip*, xdac.xmin* | 28 | bit inverters of the trim DAC, switching rail to rail |
| xdac.xmsl*, xdac.xmsr* | 14 | steering switches of the trim DAC, fully on or off by their bit |
| xmb4, xmb8 | 2 | current sources of the diodes that set pcascode and buffer_cascode; at the edge of triode they move those levels by a few millivolts and carry no signal |
| xdac.xmc6 | 1 | bit 6 cascode, 40 mV at ss_hot only, where the three carries of the trim bench on the drawn ota measure 0.91 to 0.97 LSB |

## 4 Every device

Vds less Vdsat in mV of every device at each corner is listed below.

| device | type | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold | note |
|---|---|---|---|---|---|---|---|---|---|
| xmb1 | nfet | 574 | 644 | 501 | 652 | 492 | 529 | 615 |  |
| xmb2 | nfet | 424 | 234 | 596 | 187 | 324 | 261 | 589 |  |
| xmb3 | pfet | 1031 | 1144 | 905 | 1151 | 892 | 919 | 1127 |  |
| xmb4 | nfet | 241 | 127 | 309 | 54 | 94 | 32 | 449 | exception |
| xmb5 | pfet | 1039 | 1135 | 935 | 1146 | 914 | 938 | 1125 |  |
| xmb6 | pfet | 484 | 429 | 471 | 338 | 287 | 128 | 804 |  |
| xmb7 | nfet | 630 | 689 | 573 | 705 | 546 | 609 | 653 |  |
| xmb8 | pfet | 318 | 80 | 537 | 36 | 261 | 166 | 472 | exception |
| xmb9 | nfet | 630 | 708 | 548 | 717 | 534 | 574 | 680 |  |
| xmb10 | nfet | 512 | 583 | 437 | 590 | 426 | 460 | 559 |  |
| xmb11 | pfet | 657 | 551 | 715 | 481 | 487 | 360 | 931 |  |
| xmb12 | nfet | 602 | 668 | 539 | 680 | 518 | 570 | 631 |  |
| xmt | nfet | 245 | 250 | 220 | 219 | 270 | 211 | 271 |  |
| xm1a | nfet | 1050 | 1013 | 1051 | 1001 | 734 | 782 | 1309 |  |
| xm1b | nfet | 1050 | 1013 | 1052 | 1001 | 734 | 782 | 1309 |  |
| xmtl | pfet | 128 | 93 | 181 | 95 | 164 | 142 | 114 |  |
| xmtr | pfet | 128 | 93 | 182 | 95 | 164 | 142 | 114 |  |
| xmcl | pfet | 685 | 640 | 665 | 569 | 455 | 391 | 961 |  |
| xmcr | pfet | 677 | 565 | 751 | 505 | 492 | 416 | 928 |  |
| xmncl | nfet | 276 | 376 | 151 | 360 | 187 | 157 | 373 |  |
| xmnl | nfet | 104 | 139 | 62 | 140 | 69 | 105 | 103 |  |
| xmncr | nfet | 283 | 450 | 65 | 424 | 150 | 132 | 406 |  |
| xmnr | nfet | 104 | 139 | 58 | 141 | 68 | 104 | 104 |  |
| xmrp | nfet | 216 | 342 | 61 | 317 | 107 | 74 | 334 |  |
| xmrpc | nfet | 893 | 760 | 988 | 727 | 710 | 682 | 1101 |  |
| xmrps | nfet | 85 | 81 | 91 | 90 | 71 | 104 | 69 |  |
| xmg1 | nfet | 216 | 342 | 61 | 317 | 107 | 74 | 334 |  |
| xmgc1 | nfet | 893 | 761 | 987 | 727 | 710 | 682 | 1101 |  |
| xmg2 | nfet | 216 | 342 | 61 | 317 | 107 | 74 | 334 |  |
| xmgc2 | nfet | 886 | 776 | 959 | 735 | 692 | 664 | 1105 |  |
| xmgs | nfet | 85 | 81 | 91 | 90 | 72 | 103 | 69 |  |
| xm2 | nfet | 442 | 189 | 713 | 147 | 397 | 305 | 588 |  |
| xmp2d | pfet | 1031 | 1154 | 888 | 1160 | 879 | 913 | 1131 |  |
| xmp2o | pfet | 134 | 51 | 248 | 62 | 201 | 170 | 101 |  |
| xmp2i | pfet | 122 | 68 | 195 | 77 | 167 | 146 | 99 |  |
| xmp2c | pfet | 722 | 640 | 756 | 582 | 509 | 458 | 973 |  |
| xms2c | nfet | 242 | 392 | 53 | 358 | 130 | 85 | 372 |  |
| xms2 | nfet | 75 | 66 | 90 | 77 | 63 | 100 | 56 |  |
| xmft | nfet | 228 | 233 | 203 | 202 | 254 | 190 | 258 |  |
| xmfp | nfet | 1058 | 1044 | 1038 | 1025 | 732 | 781 | 1326 |  |
| xmfn | nfet | 1344 | 1229 | 1457 | 1239 | 1087 | 1130 | 1555 |  |
| xmon | nfet | 803 | 837 | 756 | 828 | 778 | 768 | 831 |  |
| xmop | pfet | 788 | 639 | 930 | 626 | 592 | 581 | 993 |  |
| xmqp | pfet | 934 | 1069 | 782 | 1076 | 769 | 808 | 1042 |  |
| xmqn | nfet | 568 | 340 | 786 | 299 | 501 | 429 | 710 |  |
| xmdr | pfet | 125 | 82 | 186 | 95 | 154 | 139 | 107 |  |
| xmdrc | pfet | 883 | 749 | 985 | 701 | 718 | 649 | 1115 |  |
| xdac.xmr0 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr1 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr2 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr3 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr4 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr5 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr6 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr7 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr8 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr9 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr10 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr11 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr12 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr13 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr14 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmr15 | nfet | 453 | 538 | 364 | 546 | 351 | 403 | 495 |  |
| xdac.xmip0a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin0a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip0b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin0b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl0 | nfet | 349 | 542 | 125 | 529 | 140 | 283 | 413 | exception |
| xdac.xmsr0 | nfet | 349 | 542 | 124 | 529 | 139 | 282 | 413 | exception |
| xdac.xmc0 | nfet | 539 | 398 | 624 | 340 | 411 | 198 | 839 |  |
| xdac.xmu0_0 | nfet | 482 | 361 | 651 | 409 | 550 | 612 | 383 |  |
| xdac.xmip1a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin1a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip1b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin1b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl1 | nfet | 371 | 560 | 151 | 547 | 166 | 308 | 431 | exception |
| xdac.xmsr1 | nfet | 371 | 560 | 150 | 547 | 165 | 307 | 431 | exception |
| xdac.xmc1 | nfet | 522 | 381 | 612 | 322 | 398 | 185 | 827 |  |
| xdac.xmu1_0 | nfet | 478 | 364 | 637 | 412 | 535 | 605 | 375 |  |
| xdac.xmu1_1 | nfet | 478 | 364 | 637 | 412 | 535 | 605 | 375 |  |
| xdac.xmip2a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin2a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip2b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin2b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl2 | nfet | 394 | 579 | 178 | 567 | 192 | 334 | 450 | exception |
| xdac.xmsr2 | nfet | 393 | 579 | 177 | 567 | 191 | 332 | 450 | exception |
| xdac.xmc2 | nfet | 501 | 358 | 592 | 298 | 379 | 159 | 811 |  |
| xdac.xmu2_0 | nfet | 476 | 368 | 629 | 416 | 527 | 604 | 373 |  |
| xdac.xmu2_1 | nfet | 476 | 368 | 629 | 416 | 527 | 604 | 373 |  |
| xdac.xmu2_2 | nfet | 476 | 368 | 629 | 416 | 527 | 604 | 373 |  |
| xdac.xmu2_3 | nfet | 476 | 368 | 629 | 416 | 527 | 604 | 373 |  |
| xdac.xmip3a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin3a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip3b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin3b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl3 | nfet | 418 | 600 | 207 | 588 | 220 | 361 | 470 | exception |
| xdac.xmsr3 | nfet | 416 | 599 | 204 | 588 | 218 | 358 | 470 | exception |
| xdac.xmc3 | nfet | 480 | 337 | 568 | 276 | 356 | 133 | 794 |  |
| xdac.xmu3_0 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmu3_1 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmu3_2 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmu3_3 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmu3_4 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmu3_5 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmu3_6 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmu3_7 | nfet | 474 | 369 | 626 | 418 | 524 | 604 | 370 |  |
| xdac.xmip4a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin4a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip4b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin4b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl4 | nfet | 443 | 622 | 237 | 612 | 249 | 390 | 492 | exception |
| xdac.xmsr4 | nfet | 440 | 621 | 232 | 610 | 246 | 385 | 491 | exception |
| xdac.xmc4 | nfet | 455 | 314 | 539 | 253 | 327 | 104 | 773 |  |
| xdac.xmu4_0 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_1 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_2 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_3 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_4 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_5 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_6 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_7 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_8 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_9 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_10 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_11 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_12 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_13 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_14 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmu4_15 | nfet | 474 | 370 | 625 | 418 | 523 | 604 | 369 |  |
| xdac.xmip5a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin5a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip5b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin5b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl5 | nfet | 470 | 647 | 268 | 637 | 280 | 422 | 515 | exception |
| xdac.xmsr5 | nfet | 465 | 644 | 261 | 634 | 275 | 412 | 513 | exception |
| xdac.xmc5 | nfet | 428 | 290 | 508 | 227 | 297 | 73 | 750 |  |
| xdac.xmu5_0 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_1 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_2 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_3 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_4 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_5 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_6 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_7 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_8 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_9 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_10 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_11 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_12 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_13 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_14 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_15 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_16 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_17 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_18 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_19 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_20 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_21 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_22 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_23 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_24 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_25 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_26 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_27 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_28 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_29 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_30 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmu5_31 | nfet | 474 | 370 | 624 | 418 | 523 | 604 | 369 |  |
| xdac.xmip6a | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin6a | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmip6b | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin6b | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmsl6 | nfet | 491 | 668 | 290 | 657 | 303 | 439 | 537 | exception |
| xdac.xmsr6 | nfet | 500 | 673 | 302 | 664 | 313 | 456 | 541 | exception |
| xdac.xmc6 | nfet | 399 | 264 | 474 | 200 | 265 | 40 | 725 | exception |
| xdac.xmu6_0 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_1 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_2 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_3 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_4 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_5 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_6 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_7 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_8 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_9 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_10 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_11 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_12 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_13 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_14 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_15 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_16 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_17 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_18 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_19 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_20 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_21 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_22 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_23 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_24 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_25 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_26 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_27 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_28 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_29 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_30 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_31 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_32 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_33 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_34 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_35 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_36 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_37 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_38 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_39 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_40 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_41 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_42 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_43 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_44 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_45 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_46 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_47 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_48 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_49 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_50 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_51 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_52 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_53 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_54 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_55 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_56 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_57 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_58 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_59 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_60 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_61 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_62 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
| xdac.xmu6_63 | nfet | 474 | 370 | 624 | 418 | 522 | 603 | 369 |  |
