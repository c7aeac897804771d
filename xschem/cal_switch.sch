v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
cal_switch.sch    feedback or reference select at inn
==============================================================} 0 -640 0 0 0.40 0.40 {}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 480 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -225 0 0 {name=p3 lab=loop_open}
C {devices/iopin.sym} 40 210 0 1 {name=p4 lab=sense}
C {devices/iopin.sym} 40 260 0 1 {name=p5 lab=ref}
C {devices/iopin.sym} 1400 90 0 0 {name=p6 lab=inn}
T {----------------------------------------
gate drive
----------------------------------------} 160 -500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l2 lab=vdd}
T {minimum, the only load on loop_open} 310 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l4 lab=vss}
T {minimum inverter} 310 -175 0 0 0.25 0.25 {}
N 40 -225 180 -225 {}
N 180 -300 180 -150 {}
N 220 -270 220 -180 {}
N 220 -225 680 -225 {}
C {devices/lab_wire.sym} 450 -225 0 0 {name=l5 lab=closed}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l7 lab=vdd}
T {drives about 10 fF of gates} 810 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l9 lab=vss}
T {edges well under 2 ns} 810 -175 0 0 0.25 0.25 {}
N 680 -300 680 -150 {}
N 720 -270 720 -180 {}
N 720 -225 1000 -225 {}
C {devices/lab_wire.sym} 780 -225 0 0 {name=l10 lab=opened}
C {devices/capa.sym} 1000 -195 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 -165 0 1 {name=l11 lab=vss}
N 300 -225 300 -60 {}
N 240 -60 1220 -60 {}
C {devices/capa.sym} 240 -30 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 240 0 0 1 {name=l12 lab=vss}
N 900 -225 900 150 {}
N 700 0 900 0 {}
N 380 150 380 -60 {}
N 700 150 700 0 {}
N 1220 150 1220 -60 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=M5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 150 2 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 150 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 150 0 0 {name=M7 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 150 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 2 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l16 lab=vdd}
N 420 120 420 90 {}
N 660 120 660 90 {}
N 940 120 940 90 {}
N 1180 120 1180 90 {}
N 420 90 1400 90 {}
C {devices/capa.sym} 1320 150 0 0 {name=C3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l17 lab=vss}
N 1320 120 1320 90 {}
N 420 180 420 210 {}
N 660 180 660 210 {}
N 40 210 660 210 {}
N 940 180 940 210 {}
N 1180 180 1180 210 {}
N 940 210 1180 210 {}
N 1060 210 1060 260 {}
N 40 260 1060 260 {}
T {----------------------------------------
feedback gate, sense to inn
----------------------------------------} 360 300 0 0 0.35 0.35 {}
T {M5  LVT, 24 kOhm at 0.9 V and ss_cold
M6  carries 1.0 V, pole above 20 MHz} 360 370 0 0 0.25 0.25 {}
T {----------------------------------------
reference gate, ref to inn
----------------------------------------} 880 300 0 0 0.35 0.35 {}
T {M7  same as M5
M8  same as M6} 880 370 0 0 0.25 0.25 {}
T {C1 to C3 are estimated wire loads.} 160 440 0 0 0.25 0.25 {}
