* ---------------------------------------------------------------------------
* conditional_analog.spice
* Conditionally stable stand-in for twiller_analog
* ---------------------------------------------------------------------------

* The loop gain is (gm/(s c1) + flat), times two lag and two lead sections
* that take the phase below -180 degrees from 40 Hz to 190 Hz with over
* 40 dB of gain, times four all-pass sections at 20 MHz and one tilt section.
* Above the unity-gain frequency the phase crosses -180 and -540 degrees.
* A tilt zero below its pole raises the gain at the second crossing, so its
* margin is the lower one, and with zero and pole swapped the first is.
.param gm=40u c1=7.96p r1=100g flat=0.2 tilt_zero=11.547meg tilt_pole=34.641meg

* (1 + s/zero)/(1 + s/pole), as the input plus a scaled high-pass
.subckt tilt in out zero=1 pole=1
ebuffer  drive 0 in 0 1
chigh    drive high {1/(6.2831853*pole*1k)}
rhigh    high 0 1k
ethrough out sum in 0 1
eboost   sum 0 high 0 {pole/zero - 1}
.ends tilt

* (1 - s/corner)/(1 + s/corner), as twice a low-pass less the input
.subckt allpass in out corner=1
ebuffer drive 0 in 0 1
rlow    drive low 1k
clow    low 0 {1/(6.2831853*corner*1k)}
etwice  out sum low 0 2
eminus  sum 0 in 0 -1
.ends allpass

.subckt twiller_analog vdd vss ref inp out sense en trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 loop_open fire comp
gstage   vss first inp sense {gm}
rfirst   first vss {r1}
cfirst   first vss {c1}
eintegral summed direct first vss 1
edirect  direct vss inp sense {flat}
xlag1    summed lag1 tilt zero=300 pole=30
xlag2    lag1 lag2 tilt zero=300 pole=30
xlead1   lag2 lead1 tilt zero=3k pole=30k
xlead2   lead1 lead2 tilt zero=3k pole=30k
xpass1   lead2 pass1 allpass corner=20meg
xpass2   pass1 pass2 allpass corner=20meg
xpass3   pass2 pass3 allpass corner=20meg
xpass4   pass3 pass4 allpass corner=20meg
xtilt    pass4 tilted tilt zero={tilt_zero} pole={tilt_pole}
eout     out vss tilted vss 1
.ends twiller_analog
