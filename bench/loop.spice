* twiller loop gain in unity gain with 100 pF
* ---------------------------------------------------------------------------
* loop.spice
* Loop gain, phase margin and closed-loop ring of twiller_analog
* ---------------------------------------------------------------------------

.include ../netlist/twiller_analog.spice

* ---- supply and sources, 1 kOhm each ----------------------------------------
vsupply vdd 0 {vdd}
vref    ref_source 0 0.9
rref    ref_source ref 1k
vinp    inp_source 0 0.9
rinp    inp_source inp 1k
ven     en_source 0 {vdd}
ren     en_source en 1k

.include code64.spice

* ---- loop broken between out and sense ------------------------------------
xdut vdd 0 ref inp out sense en trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ loop_open fire comp twiller_analog
cload out 0 100p
lbreak out sense 1G
cbreak sense probe 1
vprobe probe 0 dc 0 ac 1

* ---- closed-loop copy for the ring test -----------------------------------
vstep   step_source 0 pwl(0 0.9 1u 0.9 1.002u 0.905)
rstep   step_source ref2 1k
rinp2   step_source inp2 1k
xring vdd 0 ref2 inp2 out2 out2 en trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ loop_open fire comp2 twiller_analog
cload2 out2 0 100p

.nodeset v(out)=0.9 v(sense)=0.9 v(out2)=0.9
.option klu

.control
set num_threads=1
op
ac dec 40 1 1g
let loopgain = -v(out)/v(sense)
let loop_db = db(loopgain)
let loop_phase = 180/pi*cph(loopgain)
meas ac gain_db find loop_db at=10
meas ac phase_10hz_deg find loop_phase at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg

tran 2n 5u
meas tran ring_pp pp v(out2) from=4u to=5u
let ring_mv = ring_pp*1000
print ring_mv
.endc

.end
