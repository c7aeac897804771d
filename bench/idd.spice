* twiller supply current, calibrated code, idle
* ---------------------------------------------------------------------------
* idd.spice
* Supply current after power-up at code 64 with the loop closed
* ---------------------------------------------------------------------------

.include ../netlist/twiller_analog.spice
.include code64.spice

vsupply vdd 0 {vdd}
vref    ref_source 0 0.9
rref    ref_source ref 1k
rinp    ref_source inp 1k
ven     en_source 0 pwl(0 0 2u 0 2.002u {vdd})
ren     en_source en 1k

xdut vdd 0 ref inp out out en trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ loop_open fire comp twiller_analog
cload out 0 100p

.option klu method=gear

* The set-reset latch has a metastable DC solution with both outputs at
* mid-rail, which draws 27 uA at tt and which a transient keeps. Its output
* is set low for the operating point and released at the start.
.ic v(comp)=0 v(xdut.xlatch.comp_b)={vdd}

* A transient, because a failed operating point would silently start one.
.control
set num_threads=1
tran 10n 40u 0 20n
meas tran supply avg i(vsupply) from=35u to=40u
meas tran out_final avg v(out) from=35u to=40u
let idd_ua = -supply*1e6
print idd_ua
.endc

.end
