* ---------------------------------------------------------------------------
* startup_currents.spice
* Three bias currents with known first-order start-up
* ---------------------------------------------------------------------------

* Each current rises to 10 uA with its own time constant after its enabling
* edge, so it enters the 10% band tau ln(10) later. dead_b = 1 holds case B
* at zero current.
.param tau_a=1u tau_b=2u tau_c=3u dead_b=0
vmeter_a node_a 0 0
ba 0 node_a i = {(time > 20u) * 10u * (1 - exp(-(time - 20u) / tau_a))}
vmeter_b node_b 0 0
bb 0 node_b i = {(1 - dead_b) * (time > 1m) * 10u * (1 - exp(-(time - 1m) / tau_b))}
vmeter_c node_c 0 0
bc 0 node_c i = {(time > 60u) * 10u * (1 - exp(-(time - 60u) / tau_c))}
