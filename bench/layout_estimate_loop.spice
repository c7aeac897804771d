* twiller loop gain with estimated layout loads on the OTA
* ---------------------------------------------------------------------------
* layout_estimate_loop.spice
* The loop bench as it stands, with the loads of layout_estimate.spice
* ---------------------------------------------------------------------------

* The loop deck's title line starts with '*', and ngspice ignores the .end of
* an included file, so the deck is taken whole and follows its changes.
.include layout_estimate.spice
.include loop.spice

.end
