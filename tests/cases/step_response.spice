* ---------------------------------------------------------------------------
* step_response.spice
* First-order output with known rise and fall time constants
* ---------------------------------------------------------------------------

* out rises from 0.7 V at 2 us and falls back at 7 us, each edge with its
* own time constant, so the settling time of each edge is tau ln(100).
.param tau_rise=100n tau_fall=200n
bout out 0 v = {0.7 + (time > 2u) * (time <= 7u) * 0.2 * (1 - exp(-(time - 2u) / tau_rise))
+ + (time > 7u) * 0.2 * exp(-(time - 7u) / tau_fall)}
rout out 0 1meg
