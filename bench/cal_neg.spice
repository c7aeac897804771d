* twiller whole circuit, -15 mV injected from ref to inp
* ---------------------------------------------------------------------------
* cal_neg.spice
* Power-up trim and held reference, -15 mV injected from ref to inp
* ---------------------------------------------------------------------------

.param injected=-0.015
.include whole_circuit.spice

.end
