* bustac and its control logic, the logic run by Icarus through d_cosim
.include spice/bustac.spice

* Stack nodes between two off devices in the leaves' gates are defined only by subthreshold leakage,
* which at ss_cold is too small for Newton; a 100 GOhm shunt on every node defines them, and leaks
* about 5 pA from v0 against the 250 nA restore current (20 ppm of the restore). With 1 TOhm the
* operating point at tt converged only through ngspice's transient fallback, and without a shunt
* at ss_cold; with 100 GOhm gmin stepping converges at every corner.
.option rshunt=1e11

.param tck=6.25n tclock=2n tedge=60p
.csparam logic_level={vdd_dig}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
iref vdd iref 5u

* clock, reset and range through kit buffers
vclock clock_source 0 pulse(0 {vdd_dig} {tclock} {tedge} {tedge} {tck/2-tedge} {tck})
xclock clk clock_source vdd_dig 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 0 40n 0 40.1n {vdd_dig})
xreset rst_n reset_source vdd_dig 0 sg13g2_buf_1
vrange range_source 0 {range*vdd_dig}
xrange range_b range_source vdd_dig 0 sg13g2_buf_1
xhit hit hit_source vdd_dig 0 sg13g2_buf_1

* d_cosim drives its outputs only from its first input event, so the operating point would see every
* logic output low; a power-on pulse holds rst_tac, smp and range_q at their reset levels until then
vpower power_source 0 pwl(0 {vdd_dig} 30n {vdd_dig} 30.1n 0)

* bridges into and out of the logic
abridge_in [clk rst_n range_b hit_read cmp_read power_source] [d_clk d_rst_n d_range_b d_hit_q d_cmp_out d_power] to_logic
.model to_logic adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2} rise_delay=1p fall_delay=1p

alogic [d_clk d_rst_n d_range_b d_hit_q d_cmp_out]
+ [d_hit_clear_n_rtl d_stop_en_rtl d_rst_tac_rtl d_smp_rtl d_rd_rtl d_clk_cmp_rtl d_range_q_rtl
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bustac_ctrl.vvp"] delay=1p

* The RTL changes its outputs at the clock edge itself, while the stop flop in bustac samples
* stop_en one kit buffer after clk160, so stop_en would race its own sampling edge. d_cosim delays
* its outputs by 1 ns unless told otherwise, which hid the race, so it is set to 1 ps above and each
* registered output is delayed by 130 ps here, the kit flop's clock-to-output delay into a light
* load in the fast liberty, the least and so the worst for hold. clk_cmp leaves the clock gate, an
* AND gate, after 50 ps.
adelay_clear d_hit_clear_n_rtl d_hit_clear_n flop_output
adelay_stop d_stop_en_rtl d_stop_en flop_output
adelay_rst d_rst_tac_rtl d_rst_tac flop_output
adelay_smp d_smp_rtl d_smp flop_output
adelay_rd d_rd_rtl d_rd flop_output
adelay_range d_range_q_rtl d_range_q flop_output
adelay_clk d_clk_cmp_rtl d_clk_cmp gate_output
.model flop_output d_buffer rise_delay=130p fall_delay=130p
.model gate_output d_buffer rise_delay=50p fall_delay=50p

* reset levels at the operating point
agate_rst [d_rst_tac d_power] d_rst_start gate_or
agate_smp [d_smp d_power] d_smp_start gate_or
agate_hold [d_range_b d_power] d_range_hold gate_and
agate_range [d_range_q d_range_hold] d_range_start gate_or
.model gate_or d_or rise_delay=1p fall_delay=1p
.model gate_and d_and rise_delay=1p fall_delay=1p

* the dac bridge has no delay of its own, only its edges
abridge_out [d_hit_clear_n d_stop_en d_rd d_clk_cmp d_range_start] [clear_raw stop_raw rd_raw clk_cmp_raw range_raw] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_dig} out_undef=0 t_rise=30p t_fall=30p

* the first operating point is solved before any digital node is known, so unknown is the reset level
abridge_start [d_rst_start d_smp_start] [rst_raw smp_raw] to_analog_start
.model to_analog_start dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig} t_rise=30p t_fall=30p
abridge_code [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid] to_analog

* each logic output reaches its analog pin through a kit buffer
xbuf_clear hit_clear_n clear_raw vdd_dig 0 sg13g2_buf_2
xbuf_stop stop_en stop_raw vdd_dig 0 sg13g2_buf_2
xbuf_rst rst_tac rst_raw vdd_dig 0 sg13g2_buf_2
xbuf_smp smp smp_raw vdd_dig 0 sg13g2_buf_2
xbuf_rd rd rd_raw vdd_dig 0 sg13g2_buf_2
xbuf_clk clk_cmp clk_cmp_raw vdd_dig 0 sg13g2_buf_2
xbuf_range range_q range_raw vdd_dig 0 sg13g2_buf_2

* the hit reaches bustac from its own buffer, and clk160 is the clock after its buffer
xdut vdd 0 iref range_q hit clk hit_clear_n stop_en rst_tac smp rd clk_cmp hit_q cmp_out bustac
xhit_read hit_read hit_q vdd_dig 0 sg13g2_buf_1
xread cmp_read cmp_out vdd_dig 0 sg13g2_buf_1
