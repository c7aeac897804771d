v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
ota.sch    three-stage DACFC OTA with trim DAC
==============================================================} 0 -700 0 0 0.40 0.40 {}
C {devices/iopin.sym} 40 -450 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 1350 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 250 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -150 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 6500 -125 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 40 900 0 1 {name=p6 lab=ibias}
C {devices/ipin.sym} 40 1370 0 0 {name=p14 lab=en}
C {devices/ipin.sym} 40 1400 0 0 {name=p7 lab=trim6}
C {devices/ipin.sym} 40 1430 0 0 {name=p8 lab=trim5}
C {devices/ipin.sym} 40 1460 0 0 {name=p9 lab=trim4}
C {devices/ipin.sym} 40 1490 0 0 {name=p10 lab=trim3}
C {devices/ipin.sym} 40 1520 0 0 {name=p11 lab=trim2}
C {devices/ipin.sym} 40 1550 0 0 {name=p12 lab=trim1}
C {devices/ipin.sym} 40 1580 0 0 {name=p13 lab=trim0}
T {----------------------------------------
input pair and folded first stage
----------------------------------------} 300 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M1B L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l1 lab=vss}
T {matches M1A} 330 -215 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -150 0 1 {name=M1A L=1 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l2 lab=vss}
T {weak inversion, gm1 70 uS;
twelve 5 um fingers as drawn} 810 -215 0 0 0.2 0.2 {}
N 40 -150 380 -150 {}
N 40 250 1100 250 {}
N 1100 250 1100 -150 {}
N 1100 -150 720 -150 {}
N 420 -120 420 -90 {}
N 680 -120 680 -90 {}
N 420 -90 680 -90 {}
C {devices/lab_wire.sym} 470 -90 0 0 {name=l3 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 530 0 0 0 {name=MT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 510 0 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 550 30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 550 0 0 1 {name=l6 lab=vss}
T {5 uA tail} 640 -25 0 0 0.2 0.2 {}
N 550 -30 550 -90 {}
N 420 -180 420 -290 {}
N 420 -290 1980 -290 {}
C {devices/lab_wire.sym} 1500 -290 0 0 {name=l7 lab=fold_left}
N 680 -180 680 -260 {}
N 680 -260 2320 -260 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MRPC L=0.5 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l8 lab=buffer_cascode}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l9 lab=vss}
T {replica of MGC1} 1410 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MRP L=1 W=160 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l10 lab=buffer_gate}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l11 lab=vss}
T {replica of MG1 so buffer
current cancels} 1410 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MRPS L=12 W=45 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l14 lab=vss}
T {10 fingers of the vc sink unit} 1410 125 0 0 0.2 0.2 {}
N 1320 -180 1320 -290 {}
N 1320 -120 1320 -30 {}
C {devices/lab_wire.sym} 1320 -75 0 0 {name=l15 lab=replica}
N 1320 30 1320 120 {}
C {devices/lab_wire.sym} 1320 75 0 0 {name=l16 lab=replica_source}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -350 0 1 {name=MTL L=12 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -380 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l18 lab=vdd}
T {34 uA, so the mirror keeps 5 uA
at ss_cold; L=12 halves its offset share} 1880 -375 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 1 {name=MCL L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l19 lab=vdd}
T {32 um for a low Vsg, so MTL
keeps 50 mV at ss_lo} 1880 -225 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 1 {name=MNCL L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l20 lab=vss}
T {wide-swing mirror cascode;
L=0.5 leaves MNCR 50 mV at ff_hot} 1880 -75 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 1 {name=MNL L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l22 lab=vss}
T {mirror, W/L=2 for a low Vdsat;
128 um2 for matching and flicker noise} 1880 75 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -350 0 0 {name=MTR L=12 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -380 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l24 lab=vdd}
T {matches MTL} 2430 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MCR L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l25 lab=vdd}
T {matches MCL, also passes
the Cc current to V1} 2430 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -50 0 0 {name=MNCR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l26 lab=vss}
T {matches MNCL} 2430 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MNR L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l28 lab=vss}
T {matches MNL} 2430 75 0 0 0.2 0.2 {}
N 1980 -320 1980 -230 {}
N 1980 -170 1980 -80 {}
N 1980 -20 1980 70 {}
C {devices/lab_wire.sym} 1980 25 0 0 {name=l29 lab=mirror_left}
N 2320 -320 2320 -230 {}
N 2320 -170 2320 -80 {}
N 2320 -20 2320 70 {}
C {devices/lab_wire.sym} 2320 25 0 0 {name=l30 lab=mirror_right}
N 2020 -350 2280 -350 {}
C {devices/lab_wire.sym} 2100 -350 0 0 {name=l31 lab=fold_bias}
N 2020 -200 2280 -200 {}
C {devices/lab_wire.sym} 2100 -200 0 0 {name=l32 lab=pcascode}
N 2020 -50 2280 -50 {}
C {devices/lab_wire.sym} 2100 -50 0 0 {name=l33 lab=ncascode}
N 2020 100 2280 100 {}
C {devices/lab_wire.sym} 2100 100 0 0 {name=l34 lab=mirror_gate}
N 1980 -125 2060 -125 {}
N 2060 -125 2060 100 {}
N 2320 -125 2400 -125 {}
N 2400 -125 2400 280 {}
N 2400 280 4960 280 {}
C {devices/lab_wire.sym} 2900 280 0 0 {name=l35 lab=v1}
T {----------------------------------------
common-gate buffers and compensation
----------------------------------------} 2700 -520 0 0 0.35 0.35 {}
N 2320 -275 2820 -275 {}
N 2820 -275 2820 -230 {}
C {devices/lab_wire.sym} 2500 -275 0 0 {name=l36 lab=fold_right}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MGC1 L=0.5 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l37 lab=buffer_cascode}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l38 lab=vss}
T {cascode keeps V2 off vc; wide,
so MG1 keeps 50 mV at ff_hot} 2910 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -50 0 0 {name=MG1 L=1 W=160 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -50 0 0 {name=l39 lab=buffer_gate}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l40 lab=vss}
T {gmc1 into V1 through MCR,
share k = 10/18; L=1 keeps the
inner loop's phase margin} 2910 -75 0 0 0.2 0.2 {}
N 2820 -170 2820 -80 {}
C {devices/lab_wire.sym} 2820 -125 0 0 {name=l41 lab=buffer1}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=MGC2 L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l42 lab=buffer_cascode}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l43 lab=vss}
T {cascode keeps V2 off vc} 3410 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -50 0 0 {name=MG2 L=1 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -50 0 0 {name=l44 lab=buffer_gate}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l45 lab=vss}
T {gmc2 into V2 through MP2C} 3410 -75 0 0 0.2 0.2 {}
N 3320 -170 3320 -80 {}
C {devices/lab_wire.sym} 3320 -125 0 0 {name=l46 lab=buffer2}
N 2820 -20 2820 40 {}
N 3320 -20 3320 40 {}
N 2700 40 3320 40 {}
C {devices/lab_wire.sym} 2950 40 0 0 {name=l47 lab=vc}
C {sky130_fd_pr/nfet_01v8.sym} 3060 150 0 0 {name=MGS L=12 W=81 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 150 0 0 {name=l48 lab=ibias}
C {devices/lab_pin.sym} 3080 180 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 3080 150 0 1 {name=l50 lab=vss}
T {43 uA in 18 equal fingers, L=12 for
low gm/Id; gmc/Cc sets the inner-loop pole} 3170 125 0 0 0.2 0.2 {}
N 3080 120 3080 40 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 100 0 0 {name=CC model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 130 0 1 {name=l51 lab=out}
T {Cc, 6.1 pF sets the unity-gain
frequency; bottom plate on out} 2600 165 0 0 0.2 0.2 {}
N 2700 70 2700 40 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 310 0 0 {name=CO1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2550 340 0 1 {name=l52 lab=vss}
T {Co1, 4.1 pF; holds the MG1 share
of the inner loop through Cc under
its crossover at ss_lo} 2650 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 390 0 0 {name=CO2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {with RD damps the inner loop through
Cc, MG2 and the output stage} 3540 375 0 1 0.2 0.2 {}
N 3600 420 3600 450 {}
C {devices/lab_wire.sym} 3600 435 0 0 {name=l53 lab=damp}
C {sky130_fd_pr/res_high_po.sym} 3600 480 0 0 {name=RD W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 3600 510 0 1 {name=l55 lab=vss}
T {28 kOhm; 60 kOhm left the inner loop
through Cc with 22 degrees at ss_hot} 3540 465 0 1 0.2 0.2 {}
T {----------------------------------------
second stage and feed-forward
----------------------------------------} 3700 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -350 0 0 {name=MP2I L=2 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -350 0 0 {name=l56 lab=pbias}
C {devices/lab_pin.sym} 3820 -380 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3820 -350 0 1 {name=l58 lab=vdd}
T {40 uA, covers MG2 and MFP
alone at ss_cold} 3910 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=MP2C L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l59 lab=pcascode}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l60 lab=vdd}
T {output cascode and buffer path to V2;
short for a low Vsg, so MP2I keeps
its headroom} 3910 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -50 0 0 {name=MS2C L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -50 0 0 {name=l61 lab=ncascode}
C {devices/lab_pin.sym} 3820 -50 0 1 {name=l62 lab=vss}
T {cascode for gain at V2} 3910 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MS2 L=2 W=8.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l63 lab=ibias}
C {devices/lab_pin.sym} 3820 130 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 3820 100 0 1 {name=l65 lab=vss}
T {22 uA sink at V2,
M2 keeps 8 uA at tt} 3910 75 0 0 0.2 0.2 {}
N 3820 -320 3820 -230 {}
N 3820 -170 3820 -80 {}
N 3820 -20 3820 70 {}
C {devices/lab_wire.sym} 3820 25 0 0 {name=l66 lab=sink2}
N 3320 -230 3320 -275 {}
N 3320 -275 3820 -275 {}
N 3820 -125 3700 -125 {}
N 3700 -125 3700 360 {}
N 3600 360 6050 360 {}
C {devices/lab_wire.sym} 4000 360 0 0 {name=l67 lab=v2}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -350 0 1 {name=MP2O L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 -380 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 4480 -350 0 0 {name=l69 lab=vdd}
T {1:1 copy of M2} 4540 -395 0 0 0.2 0.2 {}
N 4480 -320 4480 -130 {}
N 4480 -290 3820 -290 {}
C {devices/lab_wire.sym} 4200 -290 0 0 {name=l70 lab=stage2_fold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4460 -100 0 0 {name=MFP L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4440 -100 0 0 {name=l71 lab=inp}
C {devices/lab_pin.sym} 4480 -100 0 1 {name=l72 lab=vss}
T {folded into stage2_fold, so
the pair keeps 1 V of Vds} 4380 -125 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4760 -100 0 1 {name=MFN L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4780 -100 0 1 {name=l73 lab=inn}
C {devices/lab_pin.sym} 4740 -130 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 4740 -100 0 0 {name=l75 lab=vss}
T {other side returns to vdd} 4860 -125 0 0 0.2 0.2 {}
N 4480 -70 4480 -40 {}
N 4740 -70 4740 -40 {}
N 4480 -40 4740 -40 {}
C {devices/lab_wire.sym} 4500 -40 0 0 {name=l76 lab=ff_tail}
C {sky130_fd_pr/nfet_01v8.sym} 4590 50 0 0 {name=MFT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4570 50 0 0 {name=l77 lab=ibias}
C {devices/lab_pin.sym} 4610 80 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 4610 50 0 1 {name=l79 lab=vss}
T {10 uA tail; the feed-forward zero
holds 10 dB of gain margin at ss_lo} 4700 25 0 0 0.2 0.2 {}
N 4610 20 4610 -40 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -350 0 0 {name=MP2D L=2 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -380 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 5020 -350 0 1 {name=l81 lab=vdd}
T {turns the stage non-inverting;
wide for MP2O headroom} 5110 -375 0 0 0.2 0.2 {}
N 4520 -350 4980 -350 {}
N 4900 -350 4900 -290 {}
N 4900 -290 5020 -290 {}
N 5020 -320 5020 120 {}
C {devices/lab_wire.sym} 5020 -100 0 0 {name=l82 lab=stage2_gate}
C {sky130_fd_pr/nfet_01v8.sym} 5000 150 0 0 {name=M2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 180 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 5020 150 0 1 {name=l84 lab=vss}
T {gm2 105 uS at 8 uA} 5110 125 0 0 0.2 0.2 {}
N 4960 280 4960 150 {}
N 4960 150 4980 150 {}
T {----------------------------------------
class-AB output
----------------------------------------} 5400 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -350 0 0 {name=MQP L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 -380 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 5520 -350 0 1 {name=l86 lab=vdd}
T {replica diode at 5 uA} 5610 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -150 0 0 {name=MQN L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5480 -150 0 0 {name=l87 lab=ibias}
C {devices/lab_pin.sym} 5520 -120 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 5520 -150 0 1 {name=l89 lab=vss}
T {5 uA into the replica} 5610 -175 0 0 0.2 0.2 {}
N 5520 -320 5520 -180 {}
N 5480 -350 5480 -290 {}
N 5480 -290 5520 -290 {}
N 5520 -250 5800 -250 {}
N 5800 -250 5800 -350 {}
N 5800 -350 5870 -350 {}
C {devices/lab_wire.sym} 5650 -250 0 0 {name=l90 lab=pgate_bias}
C {sky130_fd_pr/res_high_po.sym} 5900 -350 3 0 {name=RB W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5900 -330 0 1 {name=l91 lab=vss}
T {200 kOhm with CB puts the coupling corner
near 150 kHz, below the loop's band} 5650 -490 0 0 0.2 0.2 {}
N 5930 -350 6180 -350 {}
C {devices/lab_wire.sym} 6120 -350 0 0 {name=l92 lab=pgate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6050 -290 2 0 {name=CB model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
T {couples V2 onto the PMOS gate, so
one gate-source drop per branch} 6020 -230 0 1 0.2 0.2 {}
N 6050 -320 6050 -350 {}
N 6050 -260 6050 360 {}
N 6050 100 6180 100 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -350 0 0 {name=MOP L=0.5 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 -380 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 6220 -350 0 1 {name=l94 lab=vdd}
T {20 x MQP sets 100 uA quiescent} 6310 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 100 0 0 {name=MON L=0.5 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 130 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 6220 100 0 1 {name=l96 lab=vss}
T {NMOS driven from V2 directly} 6310 75 0 0 0.2 0.2 {}
N 6220 -320 6220 70 {}
N 6220 -125 6500 -125 {}
T {----------------------------------------
bias distribution
----------------------------------------} 100 600 0 0 0.35 0.35 {}
N 40 900 320 900 {}
N 280 950 280 900 {}
N 320 900 320 920 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 980 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 950 0 1 {name=l98 lab=vss}
T {10 uA reference from the bias cell} 410 925 0 0 0.2 0.2 {}
N 280 950 280 1030 {}
N 280 1030 980 1030 {}
N 630 950 630 1030 {}
N 980 950 980 1030 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 750 0 0 {name=MB3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 720 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 670 750 0 1 {name=l100 lab=vdd}
T {PMOS reference, 0.6 uA per um} 760 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 950 0 0 {name=MB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 980 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 670 950 0 1 {name=l102 lab=vss}
T {5 uA into the PMOS reference} 760 925 0 0 0.2 0.2 {}
N 670 780 670 920 {}
N 630 750 630 800 {}
N 630 800 670 800 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MB5 L=6 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l104 lab=vdd}
T {weak diode; the fold sources keep
50 mV of headroom at ss_cold} 1110 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=MB4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l106 lab=vss}
T {2.5 uA for the PMOS cascode gate} 1110 925 0 0 0.2 0.2 {}
N 1020 780 1020 920 {}
N 980 750 980 800 {}
N 980 800 1020 800 {}
C {devices/lab_wire.sym} 1020 850 0 0 {name=l107 lab=pcascode}
C {sky130_fd_pr/pfet_01v8.sym} 1350 750 0 0 {name=MB6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 720 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1370 750 0 1 {name=l109 lab=vdd}
T {1.25 uA for the NMOS cascode gate} 1460 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 950 0 0 {name=MB7 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 980 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1370 950 0 1 {name=l111 lab=vss}
T {weak diode, about 1.0 V,
clears MNL and MS2} 1460 925 0 0 0.2 0.2 {}
N 1370 780 1370 920 {}
N 1330 950 1330 900 {}
N 1330 900 1370 900 {}
C {devices/lab_wire.sym} 1370 850 0 0 {name=l112 lab=ncascode}
C {sky130_fd_pr/pfet_01v8.sym} 1700 750 0 0 {name=MB8 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l1201 lab=pbias_low}
T {1.2 uA into MB9; on pbias_low, so it
saturates under buffer_cascode at ss_hot} 1810 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 950 0 0 {name=MB9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 1 {name=l115 lab=vss}
T {narrow diode on vc_replica; its extra
overdrive over MGC1 leaves MG1 and MG2
79 to 106 mV of margin at every corner} 1810 925 0 0 0.2 0.2 {}
N 1720 780 1720 920 {}
N 1680 950 1680 900 {}
N 1680 900 1720 900 {}
C {devices/lab_wire.sym} 1720 850 0 0 {name=l118 lab=buffer_cascode}
C {devices/lab_pin.sym} 1720 980 0 1 {name=l1202 lab=vc_replica}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=CBC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l1227 lab=buffer_cascode}
C {devices/lab_pin.sym} 1500 1130 0 1 {name=l1228 lab=vss}
T {0.5 pF holds buffer_cascode at the
inner-loop crossover; without it the
loop through Cc lost 3 degrees} 1550 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1250 0 0 {name=MB10 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l1203 lab=vdd}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l1204 lab=buffer_gate}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l1205 lab=vc_replica}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l1206 lab=vss}
T {half a buffer finger at half a finger's
current, so vc_replica follows vc} 1810 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=MB13 L=12 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l1207 lab=vc_replica}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l1208 lab=ibias}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l1209 lab=vss}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l1210 lab=vss}
T {one finger of the vc sink unit} 1810 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 750 0 0 {name=MB11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 720 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 2070 750 0 1 {name=l121 lab=vdd}
T {feeds the buffer gate diode} 2160 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 950 0 0 {name=MB12 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 980 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2070 950 0 1 {name=l123 lab=vss}
T {long diode lifts vc 0.1 V, so
the L=12 sinks saturate} 2160 925 0 0 0.2 0.2 {}
N 2070 780 2070 920 {}
N 2030 950 2030 900 {}
N 2030 900 2070 900 {}
C {devices/lab_wire.sym} 2070 850 0 0 {name=l124 lab=buffer_gate}
N 630 670 2030 670 {}
N 630 750 630 670 {}
N 1330 750 1330 670 {}
N 2030 750 2030 670 {}
C {devices/lab_wire.sym} 800 670 0 0 {name=l125 lab=pbias}
T {----------------------------------------
trim DAC
----------------------------------------} 2700 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 750 0 0 {name=MDR L=13 W=2.08 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l126 lab=pbias}
C {devices/lab_pin.sym} 2820 720 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l128 lab=vdd}
T {about 0.3 uA into 16 reference units,
LSB 0.41 to 0.58 mV over the corners} 2910 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MDRC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l129 lab=pcascode}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l130 lab=vdd}
T {cascode cuts the DAC's supply sensitivity} 2910 875 0 0 0.2 0.2 {}
N 2820 780 2820 870 {}
C {devices/lab_wire.sym} 2820 825 0 0 {name=l131 lab=dac_cascode}
N 2820 930 2820 950 {}
N 2820 950 3340 950 {}
N 3340 950 3340 1040 {}
N 3340 1040 3280 1040 {}
C {devices/lab_wire.sym} 3000 950 0 0 {name=l132 lab=dac_ref}
C {trim_dac.sym} 3200 1200 0 0 {name=XDAC}
C {devices/lab_pin.sym} 3280 1000 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 3280 1020 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 3280 1060 0 1 {name=l135 lab=ncascode}
C {devices/lab_pin.sym} 3280 1080 0 1 {name=l136 lab=fold_left}
C {devices/lab_pin.sym} 3280 1100 0 1 {name=l137 lab=fold_right}
C {devices/lab_pin.sym} 3280 1120 0 1 {name=l138 lab=trim6}
C {devices/lab_pin.sym} 3280 1140 0 1 {name=l139 lab=trim5}
C {devices/lab_pin.sym} 3280 1160 0 1 {name=l140 lab=trim4}
C {devices/lab_pin.sym} 3280 1180 0 1 {name=l141 lab=trim3}
C {devices/lab_pin.sym} 3280 1200 0 1 {name=l142 lab=trim2}
C {devices/lab_pin.sym} 3280 1220 0 1 {name=l143 lab=trim1}
C {devices/lab_pin.sym} 3280 1240 0 1 {name=l144 lab=trim0}
T {A higher code sinks more from fold_left and lowers out.} 3450 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 750 0 0 {name=MBF L=12 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l1001 lab=vdd}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l1002 lab=fold_bias}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l1003 lab=fold_bias}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l1004 lab=vdd}
T {fold source reference, 1:16 of MTL} 2510 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 950 0 0 {name=MBFN L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l1005 lab=fold_bias}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l1006 lab=nbias_low}
C {devices/lab_pin.sym} 2420 980 0 1 {name=l1007 lab=vss}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l1008 lab=vss}
T {copy of MB17, saturated with fold_bias
at 0.14 V (ss_lo)} 2510 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 1250 0 0 {name=MB15 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1220 0 1 {name=l1211 lab=vdd}
C {devices/lab_pin.sym} 630 1250 0 0 {name=l1212 lab=pbias_low}
C {devices/lab_pin.sym} 670 1280 0 1 {name=l1213 lab=pbias_low}
C {devices/lab_pin.sym} 670 1250 0 1 {name=l1214 lab=vdd}
T {wide for a low overdrive, so MB8
saturates at ss_hot} 760 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 1450 0 0 {name=MB14 L=12 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 1420 0 1 {name=l1215 lab=pbias_low}
C {devices/lab_pin.sym} 630 1450 0 0 {name=l1216 lab=ibias}
C {devices/lab_pin.sym} 670 1480 0 1 {name=l1217 lab=vss}
C {devices/lab_pin.sym} 670 1450 0 1 {name=l1218 lab=vss}
T {one finger of the vc sink unit
sets pbias_low and nbias_low} 760 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1250 0 0 {name=MB16 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l1219 lab=vdd}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l1220 lab=pbias_low}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l1221 lab=nbias_low}
C {devices/lab_pin.sym} 1020 1250 0 1 {name=l1222 lab=vdd}
T {matches MB15} 1110 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1450 0 0 {name=MB17 L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1420 0 1 {name=l1223 lab=nbias_low}
C {devices/lab_pin.sym} 980 1450 0 0 {name=l1224 lab=nbias_low}
C {devices/lab_pin.sym} 1020 1480 0 1 {name=l1225 lab=vss}
C {devices/lab_pin.sym} 1020 1450 0 1 {name=l1226 lab=vss}
T {weak inversion for a low Vdsat; narrower
leaves MBFN under 50 mV at ss_lo, wider
loses more current at MBFN's low Vds} 1110 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 1100 0 0 {name=CBG model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 1070 0 1 {name=l1009 lab=buffer_gate}
C {devices/lab_pin.sym} 2250 1130 0 1 {name=l1010 lab=vss}
T {4.2 pF holds buffer_gate above 0.8 MHz,
so the buffers keep their gm at the
inner-loop crossover} 2300 1075 0 0 0.2 0.2 {}
T {----------------------------------------
disable
----------------------------------------} 5400 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 750 0 0 {name=MEIP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 720 0 1 {name=l1011 lab=vdd}
C {devices/lab_pin.sym} 5480 750 0 0 {name=l1012 lab=en}
C {devices/lab_pin.sym} 5520 780 0 1 {name=l1013 lab=en_b}
C {devices/lab_pin.sym} 5520 750 0 1 {name=l1014 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5500 900 0 0 {name=MEIN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 870 0 1 {name=l1015 lab=en_b}
C {devices/lab_pin.sym} 5480 900 0 0 {name=l1016 lab=en}
C {devices/lab_pin.sym} 5520 930 0 1 {name=l1017 lab=vss}
C {devices/lab_pin.sym} 5520 900 0 1 {name=l1018 lab=vss}
T {local inverter} 5610 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 750 0 0 {name=MEP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 720 0 1 {name=l1019 lab=vdd}
C {devices/lab_pin.sym} 5880 750 0 0 {name=l1020 lab=en}
C {devices/lab_pin.sym} 5920 780 0 1 {name=l1021 lab=pgate}
C {devices/lab_pin.sym} 5920 750 0 1 {name=l1022 lab=vdd}
T {en low pulls pgate to vdd} 6010 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 900 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 870 0 1 {name=l1023 lab=v2}
C {devices/lab_pin.sym} 5880 900 0 0 {name=l1024 lab=en_b}
C {devices/lab_pin.sym} 5920 930 0 1 {name=l1025 lab=vss}
C {devices/lab_pin.sym} 5920 900 0 1 {name=l1026 lab=vss}
T {and V2 to vss, so out is
high-impedance} 6010 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5900 1100 0 0 {name=MEV L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 1070 0 1 {name=l2101 lab=v1}
C {devices/lab_pin.sym} 5880 1100 0 0 {name=l2102 lab=en_b}
C {devices/lab_pin.sym} 5920 1130 0 1 {name=l2103 lab=vss}
C {devices/lab_pin.sym} 5920 1100 0 1 {name=l2104 lab=vss}
T {holds V1 at vss with en low, since a
floating V1 can turn M2 on against MP2D} 6010 1075 0 0 0.2 0.2 {}
T {----------------------------------------
trim reference start-up
----------------------------------------} 3700 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 750 0 0 {name=MDB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 720 0 1 {name=l1101 lab=vdd}
C {devices/lab_pin.sym} 3780 750 0 0 {name=l1102 lab=pbias}
C {devices/lab_pin.sym} 3820 780 0 1 {name=l1103 lab=dac_boost}
C {devices/lab_pin.sym} 3820 750 0 1 {name=l1104 lab=vdd}
T {about 2.5 uA charges the 40 pF
of unit gates after en rises} 3910 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 900 0 0 {name=MDBS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 870 0 1 {name=l1105 lab=dac_boost}
C {devices/lab_pin.sym} 3780 900 0 0 {name=l1106 lab=boost_on}
C {devices/lab_pin.sym} 3820 930 0 1 {name=l1107 lab=dac_ref}
C {devices/lab_pin.sym} 3820 900 0 1 {name=l1108 lab=vss}
T {boost switch} 3910 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 750 0 0 {name=MDP L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 720 0 1 {name=l1109 lab=vdd}
C {devices/lab_pin.sym} 4280 750 0 0 {name=l1110 lab=pbias}
C {devices/lab_pin.sym} 4320 780 0 1 {name=l1111 lab=boost_on}
C {devices/lab_pin.sym} 4320 750 0 1 {name=l1112 lab=vdd}
T {70 nA pull-up} 4410 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 900 0 0 {name=MDS L=4 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 870 0 1 {name=l1113 lab=boost_on}
C {devices/lab_pin.sym} 4280 900 0 0 {name=l1114 lab=dac_ref}
C {devices/lab_pin.sym} 4320 930 0 1 {name=l1115 lab=vss}
C {devices/lab_pin.sym} 4320 900 0 1 {name=l1116 lab=vss}
T {16 units' W/L, so it ends the boost
40 mV below the settled gate level} 4410 875 0 0 0.2 0.2 {}
T {----------------------------------------
rail clamp of V2
----------------------------------------} 6700 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -350 0 0 {name=MVI L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6780 -350 0 0 {name=l2001 lab=pbias}
C {devices/lab_pin.sym} 6820 -380 0 1 {name=l2002 lab=vdd}
C {devices/lab_pin.sym} 6820 -320 0 1 {name=l2003 lab=clamp_drive}
C {devices/lab_pin.sym} 6820 -350 0 1 {name=l2004 lab=vdd}
T {about 0.6 uA from pbias; MVD would draw
4 to 8 times as much at the quiescent V2} 6910 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -150 0 0 {name=MVD L=0.5 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6780 -150 0 0 {name=l2005 lab=v2}
C {devices/lab_pin.sym} 6820 -180 0 1 {name=l2006 lab=clamp_drive}
C {devices/lab_pin.sym} 6820 -120 0 1 {name=l2007 lab=vss}
C {devices/lab_pin.sym} 6820 -150 0 1 {name=l2008 lab=vss}
T {MON's length at 1/18 of its width, so
clamp_drive rises once V2 falls 55 to 135 mV
below its quiescent level; in triode above it} 6910 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7400 -150 0 0 {name=MVF L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7380 -150 0 0 {name=l2009 lab=clamp_drive}
C {devices/lab_pin.sym} 7420 -180 0 1 {name=l2010 lab=vdd}
C {devices/lab_pin.sym} 7420 -120 0 1 {name=l2011 lab=v2}
C {devices/lab_pin.sym} 7420 -150 0 1 {name=l2012 lab=vss}
T {low threshold, so with clamp_drive near vdd
it holds V2 against MS2 at 1.62 V; off above the
level, and 9 fF on V2 with MVD} 7510 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 50 0 0 {name=MVE L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7380 50 0 0 {name=l2013 lab=en_b}
C {devices/lab_pin.sym} 7420 20 0 1 {name=l2014 lab=clamp_drive}
C {devices/lab_pin.sym} 7420 80 0 1 {name=l2015 lab=vss}
C {devices/lab_pin.sym} 7420 50 0 1 {name=l2016 lab=vss}
T {holds clamp_drive at vss with en low,
so V2 and out stay off} 7510 25 0 0 0.2 0.2 {}
T {V2 held near its level while out sits at the upper rail, so CB keeps its charge
and the output stage returns with both devices on.} 6700 250 0 0 0.25 0.25 {}
