* ---------------------------------------------------------------------------
* twiller.spice
* Reference buffer with its power-up trim search
* ---------------------------------------------------------------------------

.subckt twiller vdd vss ref inp out sense en clk done

* ---------------------------------------------------------------------------
* Analog core
* ---------------------------------------------------------------------------

xanalog vdd vss ref inp out sense en trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ loop_open fire comp twiller_analog

* ---------------------------------------------------------------------------
* Search logic
* ---------------------------------------------------------------------------

* d_cosim maps nodes to the wrapper vectors by position, most significant
* bit first:
*   in_vector[2:0]   en comp clk
*   out_vector[9:0]  trim6 trim5 trim4 trim3 trim2 trim1 trim0 loop_open fire done
asearch [en_d comp_d clk_d]
+ [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d loop_open_d fire_d done_d]
+ trim_sar_cosim

* bridges
atosim [%vd(en vss) %vd(comp vss) %vd(clk vss)] [en_d comp_d clk_d] to_digital

afromsim [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d loop_open_d fire_d done_d]
+ [%vd(trim6 vss) %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss)
+  %vd(trim1 vss) %vd(trim0 vss) %vd(loop_open vss) %vd(fire vss) %vd(done vss)]
+ from_digital

* The supply parameter vdd must come from a .param line in the top deck. A
* default given here would override it inside the subcircuit at every corner.
.model to_digital     adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+                     rise_delay=1n fall_delay=1n
.model trim_sar_cosim d_cosim    simulation="ivlng" delay=1n
+                     sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"]
.model from_digital   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                     t_rise=2n t_fall=2n

.ends twiller
