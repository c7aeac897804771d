* twiller 200 mV step in unity gain with 100 pF
* ---------------------------------------------------------------------------
* step.spice
* Settling to 1% after a 0.7 V to 0.9 V step and back
* ---------------------------------------------------------------------------

.param low=0.7 high=0.9
.include step_body.spice

.end
