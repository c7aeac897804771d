* twiller loop gain in unity gain with 100 pF, ota extracted
* ---------------------------------------------------------------------------
* ota_loop.spice
* The loop bench of twiller, with bias, switch and latch from their sheets
* ---------------------------------------------------------------------------

.include ../build/subckt/bias.spice
.include ../build/subckt/cal_switch.spice
.include ../build/subckt/latch.spice
.include loop.spice

.end
