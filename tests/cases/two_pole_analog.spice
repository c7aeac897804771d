* ---------------------------------------------------------------------------
* two_pole_analog.spice
* Linear stand-in for twiller_analog with a known loop gain
* ---------------------------------------------------------------------------

* An integrator gm/(s c1) drives out through r2, which makes a second pole
* with the bench's 100 pF. The loop gain is known in closed form.
.param gm=40u c1=3p r1=1g r2=1k
.subckt twiller_analog vdd vss ref inp out sense en trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 loop_open fire comp
gstage vss first inp sense {gm}
rfirst first vss {r1}
cfirst first vss {c1}
ebuffer second vss first vss 1
rsecond second out {r2}
.ends twiller_analog
