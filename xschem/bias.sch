v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bias.sch    constant-gm bias with start-up and power-down
==============================================================} 0 -640 0 0 0.40 0.40 {}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -100 0 0 {name=p3 lab=en}
C {devices/opin.sym} 3400 -100 0 0 {name=p4 lab=ibias}
T {----------------------------------------
enable
----------------------------------------} 100 -480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l2 lab=vdd}
T {L=0.5 keeps off leakage low at ff_hot} 310 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {minimum size, light load} 310 -25 0 0 0.2 0.2 {}
N 40 -100 180 -100 {}
N 180 -200 180 0 {}
N 220 -170 220 -30 {}
N 220 -100 530 -100 {}
C {devices/lab_wire.sym} 300 -100 0 0 {name=l5 lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} 550 -200 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l7 lab=vdd}
T {L=0.5 for off leakage, as M2} 660 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 570 0 0 1 {name=l9 lab=vss}
T {minimum size} 660 -25 0 0 0.2 0.2 {}
N 530 -200 530 0 {}
N 570 -170 570 -30 {}
N 570 -150 840 -150 {}
N 840 -150 840 -200 {}
N 840 -200 880 -200 {}
C {devices/lab_wire.sym} 700 -150 0 0 {name=l10 lab=en_buf}
N 530 0 530 60 {}
N 530 60 880 60 {}
N 880 60 880 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l12 lab=vdd}
T {holds pbias at vdd when off} 1010 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
T {holds nbias at vss when off} 1010 -25 0 0 0.2 0.2 {}
N 920 -170 920 -120 {}
N 920 -120 1670 -120 {}
N 920 -30 920 -80 {}
N 920 -80 1270 -80 {}
C {devices/lab_wire.sym} 1100 -80 0 0 {name=l15 lab=nbias}
T {----------------------------------------
core, K = 4
----------------------------------------} 1150 -480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -200 0 0 {name=M9 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l17 lab=vdd}
T {W/L=20 keeps Vsg near 1.2 V at ss_cold} 1360 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l19 lab=vss}
T {unit device, moderate inversion} 1360 -25 0 0 0.2 0.2 {}
N 1270 -170 1270 -30 {}
N 1230 0 1230 -50 {}
N 1230 -50 1270 -50 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -200 0 0 {name=M10 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -230 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1670 -200 0 1 {name=l21 lab=vdd}
T {matches M9} 1760 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M8 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l22 lab=vss}
T {four units of M7, K = 4} 1760 -25 0 0 0.2 0.2 {}
N 1670 -170 1670 -30 {}
N 1630 -200 1630 -160 {}
N 1630 -160 1670 -160 {}
C {sky130_fd_pr/res_high_po.sym} 1670 200 0 0 {name=R1 W=1 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 200 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1670 230 0 1 {name=l24 lab=vss}
T {11.7 kOhm sets 5 uA per branch at tt} 1760 175 0 0 0.2 0.2 {}
N 1670 30 1670 170 {}
C {devices/lab_wire.sym} 1670 120 0 0 {name=l25 lab=degen}
N 1230 -200 1230 -280 {}
N 1630 -200 1630 -280 {}
N 1230 -280 3130 -280 {}
C {devices/lab_wire.sym} 2500 -280 0 0 {name=l26 lab=pbias}
N 1230 0 1230 80 {}
N 1630 0 1630 80 {}
N 1230 80 2030 80 {}
C {devices/capa.sym} 1450 -90 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1450 -60 0 1 {name=l27 lab=vss}
C {devices/capa.sym} 1450 140 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1450 170 0 1 {name=l28 lab=vss}
N 1450 110 1450 80 {}
T {----------------------------------------
output and start-up
----------------------------------------} 2000 -480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -200 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2070 -200 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2030 -200 0 0 {name=l31 lab=en_n}
T {cuts the pull-up when en is low} 2160 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -100 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -100 0 1 {name=l32 lab=vdd}
T {weak pull-up, fades as nbias rises} 2160 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 0 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 0 0 1 {name=l33 lab=vdd}
T {series with M13, 25 nA at tt when running} 2160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 150 0 0 {name=M15 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 180 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2070 150 0 1 {name=l35 lab=vss}
T {copy of M7, overrides the pull-up} 2160 145 0 0 0.2 0.2 {}
N 2030 -100 2030 150 {}
N 2070 -170 2070 -130 {}
C {devices/lab_wire.sym} 2070 -150 0 0 {name=l36 lab=pullup_a}
N 2070 -70 2070 -30 {}
C {devices/lab_wire.sym} 2070 -50 0 0 {name=l37 lab=pullup_b}
N 2070 30 2070 120 {}
N 2070 100 2830 100 {}
N 2830 100 2830 150 {}
N 2570 100 2570 120 {}
C {devices/lab_wire.sym} 2700 100 0 0 {name=l38 lab=kick}
C {devices/capa.sym} 2400 130 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 160 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2550 150 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 180 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2570 150 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2530 150 0 0 {name=l42 lab=en_n}
T {holds kick low when off} 2660 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 150 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 180 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2870 150 0 1 {name=l44 lab=vss}
T {pulls pbias down until the core runs
L=4 keeps the overshoot under 2x} 2960 125 0 0 0.2 0.2 {}
N 2870 120 2870 -280 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -200 0 0 {name=M11 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3170 -230 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 3170 -200 0 1 {name=l46 lab=vdd}
T {2 x M10 for 10 uA
L=2 holds it from 0.35 V to 1.0 V} 3260 -225 0 0 0.2 0.2 {}
N 3130 -280 3130 -200 {}
N 3170 -170 3170 -100 {}
N 3170 -100 3400 -100 {}
T {C1 to C3 are estimated wire loads.} 100 340 0 0 0.25 0.25 {}
