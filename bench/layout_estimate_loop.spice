* twiller loop gain with estimated layout loads on the OTA
* ---------------------------------------------------------------------------
* layout_estimate_loop.spice
* The loop bench as it stands, with the loads of layout_estimate.spice
* ---------------------------------------------------------------------------

* ngspice reads the included deck's title as a comment and ignores its .end,
* so the loop deck is taken whole.
.include layout_estimate.spice
.include loop.spice

.end
