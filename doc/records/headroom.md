# twiller OTA headroom record

Vds less Vdsat of every MOS device of the OTA and its trim DAC was read at the operating point of the loop bench (unity gain, code 64, 100 pF) by `signoff sim sweeps/crossings.toml headroom --schematic`. A device that must saturate and has less than 50 mV is marked LOW. ngspice gives both voltages of a PMOS as positive numbers, and the record takes magnitudes, so either sign convention gives the same headroom.

The record was made by `make headroom` on 2026-12-25 at 22:42 UTC from commit e87cf27a2c11 of branch main of the project, and the runs took 1 minute. Every figure is as signoff printed it or as ngspice wrote it in the run's log, which signoff keeps in its run folder.

## 1 Operating point

The output and reference at each corner are listed below. A corner whose output is more than 50 mV from the reference is not in the working state, and its devices are written as failed.

| corner | out (V) | ref (V) | reached by | state |
|---|---|---|---|---|
| tt | 0.8998 | 0.9000 | op | working |
| ss_cold | 0.9000 | 0.9000 | transient op | working |
| ff_hot | 0.8996 | 0.9000 | op | working |
| ss_lo | 0.9000 | 0.9000 | transient op | working |
| ff_lv | 0.8996 | 0.9000 | op | working |
| ss_hot | 0.8999 | 0.9000 | op | working |
| ff_cold | 0.8996 | 0.9000 | op | working |

## 2 Devices below the margin

No device that must saturate is below the margin at any corner.

## 3 Exceptions

The devices below work as switches or in triode by design and are not flagged.

| devices | count | reason |
|---|---|---|
| xdac.xmip*, xdac.xmin* | 28 | bit inverters of the trim DAC, switching rail to rail |
| xdac.xmsl*, xdac.xmsr* | 14 | steering switches of the trim DAC, fully on or off by their bit |
| xmb4 | 1 | current source of the diode MB5 that sets pcascode; at ss_lo, ff_lv and ss_hot it sits in triode, which lowers its current and holds pcascode at 0.10 to 0.16 V, where MTL and MTR keep their margin, and it carries no signal |
| xdac.xmc6 | 1 | bit 6 cascode, 40 mV at ss_hot only, where the three carries of the trim bench on the drawn ota measure 0.91 to 0.97 LSB |
| xmein | 1 | nfet of the en inverter; with en high it holds en_b at vss, on in triode |
| xmdb | 1 | current source of the trim-reference boost; once MDBS has ended the boost it carries no current and sits in triode with dac_boost at vdd |
| xmds | 1 | sensor that ends the trim-reference boost; once dac_ref has settled it holds boost_on near vss in triode against the 70 nA of MDP |
| xmvd | 1 | detector of the V2 clamp; while V2 sits above its clamp level it holds clamp_drive near vss in triode against the 0.6 uA of MVI |
| xmve | 1 | pull-down of clamp_drive for en low; off with en high |

## 4 Every device

Vds less Vdsat in mV of every device at each corner is listed below.

| device | type | tt | ss_cold | ff_hot | ss_lo | ff_lv | ss_hot | ff_cold | note |
|---|---|---|---|---|---|---|---|---|---|
| xm1b | nfet | 873 | 910 | 779 | 892 | 540 | 604 | 1181 |  |
| xm1a | nfet | 873 | 910 | 778 | 892 | 540 | 604 | 1181 |  |
| xmt | nfet | 262 | 261 | 244 | 231 | 295 | 231 | 287 |  |
| xmrpc | nfet | 746 | 851 | 534 | 765 | 426 | 342 | 1160 |  |
| xmrp | nfet | 91 | 79 | 106 | 89 | 86 | 104 | 79 |  |
| xmrps | nfet | 202 | 166 | 254 | 187 | 208 | 261 | 156 |  |
| xmtl | pfet | 137 | 62 | 247 | 53 | 179 | 124 | 98 |  |
| xmcl | pfet | 569 | 551 | 521 | 499 | 358 | 318 | 858 |  |
| xmncl | nfet | 280 | 411 | 104 | 377 | 164 | 131 | 403 |  |
| xmnl | nfet | 134 | 112 | 184 | 141 | 145 | 193 | 88 |  |
| xmtr | pfet | 137 | 62 | 247 | 53 | 179 | 123 | 98 |  |
| xmcr | pfet | 550 | 487 | 564 | 431 | 365 | 307 | 832 |  |
| xmncr | nfet | 299 | 475 | 62 | 445 | 157 | 141 | 428 |  |
| xmnr | nfet | 135 | 112 | 182 | 142 | 145 | 193 | 88 |  |
| xmgc1 | nfet | 746 | 851 | 534 | 765 | 426 | 342 | 1161 |  |
| xmg1 | nfet | 91 | 79 | 106 | 89 | 86 | 104 | 79 |  |
| xmgc2 | nfet | 776 | 880 | 572 | 798 | 464 | 382 | 1182 |  |
| xmg2 | nfet | 91 | 79 | 106 | 89 | 87 | 105 | 79 |  |
| xmgs | nfet | 202 | 166 | 255 | 187 | 208 | 260 | 156 |  |
| xmp2i | pfet | 247 | 147 | 383 | 151 | 285 | 248 | 196 |  |
| xmp2c | pfet | 597 | 561 | 566 | 508 | 390 | 355 | 876 |  |
| xms2c | nfet | 242 | 392 | 53 | 358 | 130 | 85 | 372 |  |
| xms2 | nfet | 75 | 66 | 90 | 77 | 63 | 100 | 56 |  |
| xmp2o | pfet | 266 | 135 | 452 | 142 | 329 | 282 | 204 |  |
| xmfp | nfet | 956 | 987 | 872 | 972 | 637 | 703 | 1250 |  |
| xmfn | nfet | 1366 | 1251 | 1479 | 1260 | 1110 | 1153 | 1575 |  |
| xmft | nfet | 193 | 202 | 161 | 170 | 216 | 147 | 229 |  |
| xmp2d | pfet | 1027 | 1152 | 880 | 1158 | 873 | 908 | 1128 |  |
| xm2 | nfet | 463 | 201 | 757 | 161 | 427 | 333 | 602 |  |
| xmqp | pfet | 934 | 1069 | 782 | 1076 | 769 | 808 | 1042 |  |
| xmqn | nfet | 568 | 340 | 786 | 299 | 501 | 429 | 710 |  |
| xmop | pfet | 788 | 639 | 930 | 627 | 592 | 581 | 992 |  |
| xmon | nfet | 803 | 836 | 756 | 827 | 778 | 768 | 831 |  |
| xmb1 | nfet | 574 | 644 | 501 | 652 | 492 | 529 | 615 |  |
| xmb3 | pfet | 1031 | 1144 | 905 | 1151 | 892 | 919 | 1127 |  |
| xmb2 | nfet | 424 | 234 | 596 | 187 | 324 | 261 | 589 |  |
| xmb5 | pfet | 1057 | 1151 | 952 | 1160 | 920 | 937 | 1145 |  |
| xmb4 | nfet | 89 | 31 | 78 | -37 | -52 | -94 | 330 | exception |
| xmb6 | pfet | 484 | 429 | 471 | 338 | 287 | 128 | 804 |  |
| xmb7 | nfet | 630 | 689 | 573 | 705 | 546 | 609 | 653 |  |
| xmb8 | pfet | 444 | 373 | 452 | 286 | 256 | 86 | 765 |  |
| xmb9 | nfet | 649 | 705 | 597 | 719 | 574 | 631 | 668 |  |
| xmb10 | nfet | 1331 | 1260 | 1357 | 1216 | 1091 | 1011 | 1622 |  |
| xmb13 | nfet | 210 | 174 | 262 | 194 | 215 | 266 | 165 |  |
| xmb11 | pfet | 546 | 472 | 558 | 389 | 359 | 209 | 851 |  |
| xmb12 | nfet | 620 | 683 | 561 | 697 | 536 | 597 | 644 |  |
| xmdr | pfet | 265 | 167 | 400 | 174 | 300 | 272 | 210 |  |
| xmdrc | pfet | 812 | 727 | 845 | 684 | 651 | 620 | 1052 |  |
| xdac.xmr0 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr1 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr2 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr3 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr4 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr5 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr6 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr7 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr8 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr9 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr10 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr11 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr12 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr13 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr14 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmr15 | nfet | 417 | 496 | 334 | 505 | 317 | 354 | 472 |  |
| xdac.xmip0a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin0a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip0b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin0b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl0 | nfet | 210 | 465 | -47 | 447 | 2 | 146 | 316 | exception |
| xdac.xmsr0 | nfet | 210 | 466 | -49 | 448 | 2 | 146 | 316 | exception |
| xdac.xmc0 | nfet | 529 | 395 | 558 | 335 | 388 | 189 | 832 |  |
| xdac.xmu0_0 | nfet | 476 | 354 | 642 | 402 | 541 | 607 | 376 |  |
| xdac.xmip1a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin1a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip1b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin1b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl1 | nfet | 232 | 484 | -35 | 467 | 26 | 172 | 335 | exception |
| xdac.xmsr1 | nfet | 232 | 484 | -38 | 467 | 25 | 170 | 334 | exception |
| xdac.xmc1 | nfet | 512 | 378 | 559 | 318 | 377 | 175 | 820 |  |
| xdac.xmu1_0 | nfet | 471 | 357 | 628 | 404 | 528 | 601 | 367 |  |
| xdac.xmu1_1 | nfet | 471 | 357 | 628 | 404 | 528 | 601 | 367 |  |
| xdac.xmip2a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin2a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip2b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin2b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl2 | nfet | 256 | 504 | -19 | 488 | 51 | 198 | 354 | exception |
| xdac.xmsr2 | nfet | 255 | 504 | -23 | 488 | 50 | 196 | 354 | exception |
| xdac.xmc2 | nfet | 490 | 353 | 550 | 292 | 359 | 149 | 803 |  |
| xdac.xmu2_0 | nfet | 470 | 361 | 620 | 409 | 520 | 600 | 366 |  |
| xdac.xmu2_1 | nfet | 470 | 361 | 620 | 409 | 520 | 600 | 366 |  |
| xdac.xmu2_2 | nfet | 470 | 361 | 620 | 409 | 520 | 600 | 366 |  |
| xdac.xmu2_3 | nfet | 470 | 361 | 620 | 409 | 520 | 600 | 366 |  |
| xdac.xmip3a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin3a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip3b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin3b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl3 | nfet | 280 | 527 | 4 | 511 | 79 | 226 | 375 | exception |
| xdac.xmsr3 | nfet | 278 | 526 | -2 | 510 | 76 | 222 | 375 | exception |
| xdac.xmc3 | nfet | 468 | 330 | 532 | 268 | 336 | 122 | 785 |  |
| xdac.xmu3_0 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmu3_1 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmu3_2 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmu3_3 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmu3_4 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmu3_5 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmu3_6 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmu3_7 | nfet | 468 | 363 | 617 | 411 | 517 | 600 | 363 |  |
| xdac.xmip4a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin4a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip4b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin4b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl4 | nfet | 307 | 550 | 31 | 536 | 108 | 256 | 398 | exception |
| xdac.xmsr4 | nfet | 302 | 548 | 21 | 533 | 102 | 248 | 396 | exception |
| xdac.xmc4 | nfet | 442 | 306 | 505 | 243 | 308 | 92 | 763 |  |
| xdac.xmu4_0 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_1 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_2 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_3 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_4 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_5 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_6 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_7 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_8 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_9 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_10 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_11 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_12 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_13 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_14 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmu4_15 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 363 |  |
| xdac.xmip5a | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin5a | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmip5b | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin5b | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmsl5 | nfet | 335 | 576 | 62 | 562 | 139 | 289 | 423 | exception |
| xdac.xmsr5 | nfet | 327 | 572 | 46 | 557 | 129 | 275 | 420 | exception |
| xdac.xmc5 | nfet | 414 | 280 | 475 | 217 | 277 | 60 | 739 |  |
| xdac.xmu5_0 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_1 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_2 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_3 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_4 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_5 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_6 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_7 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_8 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_9 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_10 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_11 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_12 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_13 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_14 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_15 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_16 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_17 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_18 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_19 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_20 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_21 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_22 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_23 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_24 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_25 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_26 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_27 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_28 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_29 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_30 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmu5_31 | nfet | 468 | 363 | 616 | 411 | 516 | 600 | 362 |  |
| xdac.xmip6a | pfet | 1755 | 1586 | 1909 | 1586 | 1555 | 1564 | 1944 | exception |
| xdac.xmin6a | nfet | -406 | -300 | -511 | -300 | -413 | -431 | -365 | exception |
| xdac.xmip6b | pfet | -762 | -540 | -930 | -540 | -758 | -754 | -737 | exception |
| xdac.xmin6b | nfet | 1757 | 1586 | 1925 | 1586 | 1565 | 1566 | 1946 | exception |
| xdac.xmsl6 | nfet | 352 | 595 | 71 | 579 | 156 | 300 | 444 | exception |
| xdac.xmsr6 | nfet | 367 | 604 | 97 | 591 | 173 | 326 | 451 | exception |
| xdac.xmc6 | nfet | 383 | 253 | 440 | 188 | 244 | 25 | 712 | exception |
| xdac.xmu6_0 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_1 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_2 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_3 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_4 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_5 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_6 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_7 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_8 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_9 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_10 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_11 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_12 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_13 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_14 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_15 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_16 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_17 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_18 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_19 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_20 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_21 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_22 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_23 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_24 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_25 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_26 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_27 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_28 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_29 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_30 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_31 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_32 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_33 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_34 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_35 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_36 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_37 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_38 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_39 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_40 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_41 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_42 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_43 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_44 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_45 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_46 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_47 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_48 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_49 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_50 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_51 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_52 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_53 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_54 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_55 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_56 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_57 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_58 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_59 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_60 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_61 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_62 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xdac.xmu6_63 | nfet | 468 | 363 | 615 | 411 | 515 | 598 | 362 |  |
| xmbf | pfet | 1091 | 1190 | 977 | 1200 | 961 | 989 | 1176 |  |
| xmbfn | nfet | 296 | 117 | 458 | 63 | 197 | 125 | 469 |  |
| xmb15 | pfet | 1008 | 1132 | 868 | 1139 | 854 | 882 | 1116 |  |
| xmb14 | nfet | 493 | 269 | 705 | 232 | 414 | 354 | 635 |  |
| xmb16 | pfet | 1091 | 891 | 1280 | 867 | 960 | 909 | 1269 |  |
| xmb17 | nfet | 515 | 584 | 441 | 591 | 433 | 467 | 558 |  |
| xmeip | pfet | 1758 | 1587 | 1927 | 1587 | 1567 | 1567 | 1947 |  |
| xmein | nfet | -695 | -503 | -916 | -503 | -737 | -713 | -648 | exception |
| xmep | pfet | 1014 | 1127 | 890 | 1147 | 854 | 904 | 1108 |  |
| xmen | nfet | 655 | 690 | 630 | 709 | 596 | 643 | 671 |  |
| xmev | nfet | 689 | 750 | 618 | 774 | 602 | 674 | 705 |  |
| xmdb | pfet | -220 | -168 | -285 | -190 | -245 | -259 | -185 | exception |
| xmdbs | nfet | 1297 | 1058 | 1536 | 1048 | 1195 | 1157 | 1441 |  |
| xmdp | pfet | 1515 | 1324 | 1653 | 1310 | 1330 | 1337 | 1722 |  |
| xmds | nfet | -29 | -8 | -44 | -15 | -41 | -46 | -14 | exception |
| xmvi | pfet | 1515 | 1368 | 1636 | 1349 | 1315 | 1304 | 1731 |  |
| xmvd | nfet | -77 | -40 | -124 | -50 | -103 | -112 | -49 | exception |
| xmvf | nfet | 1060 | 864 | 1244 | 845 | 918 | 871 | 1244 |  |
| xmve | nfet | -28 | -14 | -39 | -16 | -39 | -40 | -17 | exception |
