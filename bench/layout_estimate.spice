* ---------------------------------------------------------------------------
* layout_estimate.spice
* Estimated layout loads on the inner nodes of the loop bench's OTAs
* ---------------------------------------------------------------------------

* Each capacitor is placed from the top level on a hierarchical node name,
* which ngspice joins to the node inside the subcircuit. A misspelt name
* makes a new floating node and loads nothing, so
* tests/test_layout_estimate.py checks every name against the OTA netlist.

* ---- xdut, the broken loop -----------------------------------------------
cest_vc          xdut.xota.vc          0 40f
cest_pgate       xdut.xota.pgate       0 40f
cest_v1          xdut.xota.v1          0 30f
cest_v2          xdut.xota.v2          0 30f
cest_fold_left   xdut.xota.fold_left   0 30f
cest_fold_right  xdut.xota.fold_right  0 30f
cest_stage2_fold xdut.xota.stage2_fold 0 20f
cest_buffer1     xdut.xota.buffer1     0 15f
cest_buffer2     xdut.xota.buffer2     0 15f
cest_mirror_gate xdut.xota.mirror_gate 0 10f

* ---- xring, the closed-loop copy ------------------------------------------
* The same loads go on the copy, so that ring_mv sees them too.
cring_vc          xring.xota.vc          0 40f
cring_pgate       xring.xota.pgate       0 40f
cring_v1          xring.xota.v1          0 30f
cring_v2          xring.xota.v2          0 30f
cring_fold_left   xring.xota.fold_left   0 30f
cring_fold_right  xring.xota.fold_right  0 30f
cring_stage2_fold xring.xota.stage2_fold 0 20f
cring_buffer1     xring.xota.buffer1     0 15f
cring_buffer2     xring.xota.buffer2     0 15f
cring_mirror_gate xring.xota.mirror_gate 0 10f
