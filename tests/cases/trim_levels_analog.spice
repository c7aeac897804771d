* ---------------------------------------------------------------------------
* trim_levels_analog.spice
* Stand-in for twiller_analog with out set by the trim pins
* ---------------------------------------------------------------------------

* out is inp less the weight of every trim pin above half the supply, so
* each code's level, range and carry step is known exactly. Each pin has a
* 1 MOhm load, which holds an undriven pin low.
.param w6=32m w5=16m w4=8m w3=4m w2=2m w1=1m w0=0.5m
.subckt twiller_analog vdd vss ref inp out sense en trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 loop_open fire comp
rload6 trim6 vss 1meg
rload5 trim5 vss 1meg
rload4 trim4 vss 1meg
rload3 trim3 vss 1meg
rload2 trim2 vss 1meg
rload1 trim1 vss 1meg
rload0 trim0 vss 1meg
bout   out vss v = v(inp) - w6*(v(trim6) > v(vdd)/2) - w5*(v(trim5) > v(vdd)/2)
+ - w4*(v(trim4) > v(vdd)/2) - w3*(v(trim3) > v(vdd)/2) - w2*(v(trim2) > v(vdd)/2)
+ - w1*(v(trim1) > v(vdd)/2) - w0*(v(trim0) > v(vdd)/2)
.ends twiller_analog
