* ---------------------------------------------------------------------------
* trim_code.spice
* Fixed trim bits and output levels for the whole-circuit measures
* ---------------------------------------------------------------------------

* The bits spell code 83 (1010011), whose reverse order would read 101.
.param vdd=1.8 offset=0.4m search=100u outside=300u
.subckt levels vdd open
v6 trim6 0 {vdd}
v5 trim5 0 0
v4 trim4 0 {vdd}
v3 trim3 0 0
v2 trim2 0 0
v1 trim1 0 {vdd}
v0 trim0 0 {vdd}
ropen open loop_open 1
.ends levels
xtwiller vdd open levels
vsupply vdd 0 {vdd}
* A load that draws another current before the search and after done shows
* an averaging window that is too wide or shifted.
iload vdd 0 pwl(0 {outside} 20u {outside} 20.01u {search} 130u {search} 130.01u {outside})
vref ref 0 0.9
vout out ring {0.9 + offset}

* The loop opens every 16 us from 23.5 us for 12 us with 2 ns edges, as the
* search does, and out ramps by 30 mV in each open phase, which a window
* after the rising edge or before the falling edge would read as 2.5 mV.
* A 20 mV kick starts 0.6 ns into each rising edge, past 10% of the supply,
* as the switch's own kick on ref does. The rings before the second and
* sixth openings are given peak to peak at 3 MHz, and the 5 mV ring after
* the second closing ends 1.3 us before the third opening.
.param openings=7 ring_early=0.4m ring_late=1.2m
.func phase(t) {t - 23.5u - 16u*floor((t - 23.5u)/16u)}
.func opened(t) {(t > 23.5u) * (t < 11.5u + 16u*openings) * (phase(t) < 12u)}
.func burst(t, start, stop, pp) {pp/2 * sin(2*pi*3e6*(t - start)) * (t > start) * (t < stop)}
vopen open 0 pulse(0 {vdd} 23.5u 2n 2n 12u 16u {openings})
vkick ring kick pulse(0 20m 23.5006u 0.1n 0.1n 50n 16u {openings})
bring kick 0 v = {2.5m/1u * phase(time) * opened(time) + burst(time, 37.5u, 39.5u, ring_early)
+ + burst(time, 101.5u, 103.5u, ring_late) + burst(time, 52u, 54.2u, 5m)}
vdone done 0 pwl(0 0 130u 0 130.002u {vdd})
