* offset_search through d_cosim, with bridges at the vdd parameter

.subckt offset_search_ds clk rst_n dec gi0 gi1 gi2 gi3 c0 c1 c2 c3 c4 c5 half busy done g0 g1 g2 g3

* analog to digital
* Equal thresholds leave every input unknown, which d_cosim ignores.
abridge_in [clk rst_n dec gi3 gi2 gi1 gi0]
+ [clk_d rst_n_d dec_d gi3_d gi2_d gi1_d gi0_d] offset_search_in
.model offset_search_in adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=10p fall_delay=10p)

* The first node of each list is the MSB of the wrapper's vector, so the
* order here must match offset_search_cosim.sv. The inverted outputs undo
* the wrapper's inversion of the bits that are high in reset.
asearch [clk_d rst_n_d dec_d gi3_d gi2_d gi1_d gi0_d]
+ [~c5_d c4_d c3_d c2_d c1_d c0_d half_d busy_d done_d ~g3_d ~g2_d ~g1_d ~g0_d]
+ offset_search_logic
.model offset_search_logic d_cosim (simulation="$ROOT/build/offset_search_cosim.so"
+ delay=100p)

* digital to analog
abridge_out [c5_d c4_d c3_d c2_d c1_d c0_d half_d busy_d done_d g3_d g2_d g1_d g0_d]
+ [c5 c4 c3 c2 c1 c0 half busy done g3 g2 g1 g0] offset_search_out
.model offset_search_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n)

.ends offset_search_ds
