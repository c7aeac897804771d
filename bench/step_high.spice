* twiller 200 mV step at the top of the input range, 100 pF
* ---------------------------------------------------------------------------
* step_high.spice
* Settling to 1% after a 0.8 V to 1.0 V step and back
* ---------------------------------------------------------------------------

.param low=0.8 high=1.0
.include step_body.spice

.end
