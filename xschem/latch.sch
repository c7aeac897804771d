v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
latch.sch    StrongARM comparator with set-reset latch
==============================================================} 0 -780 0 0 0.40 0.40 {}
C {devices/iopin.sym} 40 -520 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 520 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -225 0 0 {name=p3 lab=fire}
C {devices/ipin.sym} 40 100 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 40 350 0 0 {name=p5 lab=inm}
C {devices/opin.sym} 3800 -250 0 0 {name=p6 lab=comp}
T {----------------------------------------
clock buffer
----------------------------------------} 100 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l2 lab=vdd}
T {minimum, the only load on fire} 310 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l4 lab=vss}
T {minimum inverter} 310 -175 0 0 0.2 0.2 {}
N 40 -225 180 -225 {}
N 180 -300 180 -150 {}
N 220 -270 220 -180 {}
N 220 -225 480 -225 {}
C {devices/lab_wire.sym} 330 -225 0 0 {name=l5 lab=fire_b}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l7 lab=vdd}
T {L=2 slows the clock, less kickback} 610 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l9 lab=vss}
T {L=2 slows the clock, less kickback} 610 -175 0 0 0.2 0.2 {}
N 480 -300 480 -150 {}
N 520 -270 520 -180 {}
N 520 -225 900 -225 {}
C {devices/lab_wire.sym} 700 -225 0 0 {name=l10 lab=clock}
N 900 -380 900 250 {}
N 900 -380 2220 -380 {}
C {devices/capa.sym} 930 170 3 0 {name=C5 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 960 170 0 1 {name=l11 lab=vss}
T {----------------------------------------
StrongARM
----------------------------------------} 950 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M5 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l13 lab=vdd}
N 980 -300 980 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M6 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l15 lab=vdd}
N 1180 -300 1180 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 1 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1430 -330 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1430 -300 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 1 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1430 -100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1410 100 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1430 100 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -330 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1770 -300 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -100 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -100 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1790 100 0 1 {name=M14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1770 100 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 1 {name=M7 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -330 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l25 lab=vdd}
N 2020 -300 2020 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 1 {name=M8 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -330 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l27 lab=vdd}
N 2220 -300 2220 -380 {}
N 1470 -300 1470 -100 {}
N 1730 -300 1730 -100 {}
N 1430 -270 1430 -130 {}
N 1770 -270 1770 -130 {}
N 1430 -220 1730 -180 {}
N 1770 -220 1470 -180 {}
N 1220 -270 1220 -240 {}
N 1220 -240 1430 -240 {}
N 1980 -270 1980 -240 {}
N 1980 -240 1770 -240 {}
N 1430 -70 1430 70 {}
N 1020 -270 1020 0 {}
N 1020 0 1430 0 {}
C {devices/lab_wire.sym} 1150 0 0 0 {name=l28 lab=drain_p}
N 1770 -70 1770 70 {}
N 2180 -270 2180 0 {}
N 2180 0 1770 0 {}
C {devices/lab_wire.sym} 1950 0 0 0 {name=l29 lab=drain_m}
N 1430 130 1430 160 {}
N 1770 130 1770 160 {}
N 1430 160 1770 160 {}
C {devices/lab_wire.sym} 1500 160 0 0 {name=l30 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1580 250 0 0 {name=M15 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 280 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l32 lab=vss}
N 1600 220 1600 160 {}
N 900 250 1560 250 {}
N 40 100 1390 100 {}
N 40 350 1840 350 {}
N 1840 350 1840 100 {}
N 1840 100 1810 100 {}
T {M5, M8     slow precharge, less kickback
M6, M7     slow precharge, 8 ns at ss_cold
M9 to M12  L=0.5 for matching
M13, M14   LVT, about 4 mV offset sigma
M15        starved tail, slow and quiet} 1000 420 0 0 0.25 0.25 {}
T {The tail and the clock edges are slow on purpose. inm comes from 1 kOhm while inp sits on
100 pF, so kickback on inm turns into offset.} 1000 580 0 0 0.25 0.25 {}
T {latch_p and latch_m are buffered before the NAND latch. Driven directly, the NAND inputs
load them differently in each stored state, which gave about 0.5 mV of hysteresis.} 1000 660 0 0 0.25 0.25 {}
N 1300 -240 1300 -440 {}
N 1300 -440 2440 -440 {}
C {devices/lab_wire.sym} 2050 -440 0 0 {name=l33 lab=latch_p}
C {devices/capa.sym} 1600 -470 2 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -500 0 1 {name=l34 lab=vss}
N 1880 -240 1880 -420 {}
N 1880 -420 2400 -420 {}
C {devices/lab_wire.sym} 2050 -420 0 0 {name=l35 lab=latch_m}
C {devices/capa.sym} 2300 -390 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 -360 0 1 {name=l36 lab=vss}
T {----------------------------------------
output buffers
----------------------------------------} 2450 -640 0 0 0.35 0.35 {}
N 2440 -440 2440 -225 {}
N 2440 -225 2480 -225 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l38 lab=vdd}
T {weak, trip point near 0.65 V} 2610 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -150 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l40 lab=vss}
T {ignores the common-mode dip} 2610 -175 0 0 0.2 0.2 {}
N 2480 -300 2480 -150 {}
N 2520 -270 2520 -180 {}
N 2520 -225 2780 -225 {}
C {devices/lab_wire.sym} 2650 -225 0 0 {name=l41 lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l43 lab=vdd}
T {minimum inverter} 2910 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l45 lab=vss}
T {minimum inverter} 2910 -175 0 0 0.2 0.2 {}
N 2780 -300 2780 -150 {}
N 2820 -270 2820 -180 {}
N 2820 -225 3050 -225 {}
C {devices/lab_wire.sym} 2950 -225 0 0 {name=l46 lab=set_b}
N 2400 -420 2400 175 {}
N 2400 175 2480 175 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l48 lab=vdd}
T {weak, trip point near 0.65 V} 2610 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2520 250 0 1 {name=l50 lab=vss}
T {ignores the common-mode dip} 2610 225 0 0 0.2 0.2 {}
N 2480 100 2480 250 {}
N 2520 130 2520 220 {}
N 2520 175 2780 175 {}
C {devices/lab_wire.sym} 2650 175 0 0 {name=l51 lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l53 lab=vdd}
T {minimum inverter} 2910 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l55 lab=vss}
T {minimum inverter} 2910 225 0 0 0.2 0.2 {}
N 2780 100 2780 250 {}
N 2820 130 2820 220 {}
N 2820 175 3050 175 {}
C {devices/lab_wire.sym} 2950 175 0 0 {name=l56 lab=reset_b}
T {----------------------------------------
set-reset latch
----------------------------------------} 3050 -640 0 0 0.35 0.35 {}
N 3050 -350 3050 -100 {}
N 3050 -350 3130 -350 {}
N 3050 -100 3430 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 -350 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3170 -380 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3170 -350 0 1 {name=l58 lab=vdd}
T {minimum NAND, 5 fF on comp} 3260 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -350 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 -380 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 3470 -350 0 1 {name=l60 lab=vdd}
T {minimum NAND} 3560 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -200 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 -200 0 1 {name=l61 lab=vss}
T {two in series} 3560 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -100 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 -70 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 3470 -100 0 1 {name=l63 lab=vss}
T {latch input at the bottom} 3560 -125 0 0 0.2 0.2 {}
N 3170 -320 3170 -280 {}
N 3170 -280 3470 -280 {}
N 3470 -320 3470 -230 {}
N 3470 -170 3470 -130 {}
C {devices/lab_wire.sym} 3470 -150 0 0 {name=l64 lab=set_stack}
N 3430 -350 3430 -200 {}
N 3470 -250 3800 -250 {}
C {devices/capa.sym} 3760 -220 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3760 -190 0 1 {name=l65 lab=vss}
N 3700 -250 3700 30 {}
N 3430 30 3700 30 {}
N 3430 -240 3340 -240 {}
N 3340 -240 3340 170 {}
N 3050 100 3050 350 {}
N 3050 100 3130 100 {}
N 3050 350 3430 350 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 100 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3170 70 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 3170 100 0 1 {name=l67 lab=vdd}
T {minimum NAND} 3260 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3450 100 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 70 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 3470 100 0 1 {name=l69 lab=vdd}
T {minimum NAND} 3560 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 250 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 250 0 1 {name=l70 lab=vss}
T {two in series} 3560 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 350 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 380 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3470 350 0 1 {name=l72 lab=vss}
T {latch input at the bottom} 3560 325 0 0 0.2 0.2 {}
N 3170 130 3170 170 {}
N 3170 170 3470 170 {}
N 3470 130 3470 220 {}
N 3470 280 3470 320 {}
C {devices/lab_wire.sym} 3470 300 0 0 {name=l73 lab=reset_stack}
N 3430 30 3430 250 {}
C {devices/lab_wire.sym} 3220 170 0 0 {name=l74 lab=comp_b}
C {devices/capa.sym} 3250 200 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3250 230 0 1 {name=l75 lab=vss}
T {C1 to C5 are estimated wire loads.} 100 420 0 0 0.25 0.25 {}
