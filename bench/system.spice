* twiller whole circuit, no offset injected
* ---------------------------------------------------------------------------
* system.spice
* Power-up trim and held reference, no offset injected
* ---------------------------------------------------------------------------

.param injected=0
.include whole_circuit.spice

.end
