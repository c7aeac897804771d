v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -220 60 -220 {}
L 4 -60 -120 60 -120 {}
L 4 -60 -220 -60 -120 {}
L 4 60 -220 60 -120 {}
L 4 60 -200 80 -200 {}
B 5 77.5 -202.5 82.5 -197.5 {name=vdd dir=inout}
T {vdd} 55 -205 0 1 0.15 0.15 {}
L 4 60 -180 80 -180 {}
B 5 77.5 -182.5 82.5 -177.5 {name=vss dir=inout}
T {vss} 55 -185 0 1 0.15 0.15 {}
L 4 60 -160 80 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=en dir=in}
T {en} 55 -165 0 1 0.15 0.15 {}
L 4 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=ibias dir=out}
T {ibias} 55 -145 0 1 0.15 0.15 {}
T {@symname} -50 -215 0 0 0.25 0.25 {}
T {@name} -50 -115 0 0 0.2 0.2 {}
