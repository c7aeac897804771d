* ---------------------------------------------------------------------------
* three_pole_analog.spice
* Linear stand-in for twiller_analog with three real poles
* ---------------------------------------------------------------------------

* An integrator gm/(s c1) is followed by two equal poles, one from r2 and c2
* and one from r3 with the bench's 100 pF. With both poles at p the phase
* reaches -180 degrees at p, where the loop gain is gm/(2 p c1).
.param gm=40u c1=1.2732p r1=1g r2=1k c2=15.915p r3=159.15
.subckt twiller_analog vdd vss ref inp out sense en trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 loop_open fire comp
gstage  vss first inp sense {gm}
rfirst  first vss {r1}
cfirst  first vss {c1}
ebuffer second vss first vss 1
rsecond second pole {r2}
csecond pole vss {c2}
ethird  third vss pole vss 1
rthird  third out {r3}
.ends twiller_analog
