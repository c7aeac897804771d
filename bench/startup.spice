* twiller bias start-up with the OTA as load
* ---------------------------------------------------------------------------
* startup.spice
* Bias current settling after enable, supply ramp and enable toggle
* ---------------------------------------------------------------------------

* Each case is a bias cell driving an OTA in unity gain with 100 pF. The
* current into the OTA is read through a zero-volt source.

* ---- case A: en raised on a steady supply ---------------------------------
vsupply_a vdd_a 0 {vdd}
ven_a     en_a_source 0 pwl(0 0 20u 0 20.002u {vdd})
ren_a     en_a_source en_a 1k
xbias_a   vdd_a 0 en_a ibias_a bias
vmeter_a  ibias_a load_a 0
xota_a    vdd_a 0 ref out_a out_a load_a 0 0 0 0 0 0 0 ota
cload_a   out_a 0 100p

* ---- case B: 1 ms supply ramp with en high --------------------------------
vsupply_b vdd_b 0 pwl(0 0 1m {vdd})
ren_b     vdd_b en_b 1k
xbias_b   vdd_b 0 en_b ibias_b bias
vmeter_b  ibias_b load_b 0
xota_b    vdd_b 0 ref out_b out_b load_b 0 0 0 0 0 0 0 ota
cload_b   out_b 0 100p

* ---- case C: en toggled low, high, low, high ------------------------------
vsupply_c vdd_c 0 {vdd}
ven_c     en_c_source 0 pwl(0 0 20u 0 20.002u {vdd} 40u {vdd} 40.002u 0
+                          60u 0 60.002u {vdd})
ren_c     en_c_source en_c 1k
xbias_c   vdd_c 0 en_c ibias_c bias
vmeter_c  ibias_c load_c 0
xota_c    vdd_c 0 ref out_c out_c load_c 0 0 0 0 0 0 0 ota
cload_c   out_c 0 100p

vref      ref_source 0 0.9
rref      ref_source ref 1k

.option klu method=gear

* Settling is the last time the current lies outside 10% of its final value,
* counted from the enabling edge (case B: from the end of the ramp). A case
* that never starts counts as 1 ms.
.control
set num_threads=1
tran 20n 1.05m 0 100n
meas tran final_a avg i(vmeter_a) from=1.0m to=1.05m
meas tran final_b avg i(vmeter_b) from=1.04m to=1.05m
meas tran final_c avg i(vmeter_c) from=1.0m to=1.05m
let outside_a = (time ge 20u) * (abs(i(vmeter_a) - final_a) gt 0.1*final_a)
let outside_b = (time ge 1m) * (abs(i(vmeter_b) - final_b) gt 0.1*final_b)
let outside_c = (time ge 60u) * (abs(i(vmeter_c) - final_c) gt 0.1*final_c)
let settle_a_us = (vecmax(outside_a * time) - 20u) * 1e6
let settle_b_us = max((vecmax(outside_b * time) - 1m) * 1e6, 0)
let settle_c_us = (vecmax(outside_c * time) - 60u) * 1e6
let dead = (final_a lt 1u) + (final_b lt 1u) + (final_c lt 1u)
let settle_us = max(max(settle_a_us, settle_b_us), settle_c_us) + 1000*(dead gt 0)
let ibias_ua = final_a*1e6
print settle_a_us settle_b_us settle_c_us settle_us ibias_ua
.endc

.end
