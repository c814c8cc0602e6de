conversion-control logic in ngspice through d_cosim

.option method=gear reltol=1e-4

.param t_hit=241.3n

vdig vdd_dig 0 {vdd_dig}

* inputs through kit buffers
vclock clock_source 0 pulse(0 {vdd_dig} 2n 60p 60p 3.065n 6.25n)
xclock clk clock_source vdd_dig 0 sg13g2_buf_2
vreset reset_source 0 pwl(0 0 40n 0 40.1n {vdd_dig})
xreset rst_n reset_source vdd_dig 0 sg13g2_buf_1
vhit hit_source 0 pwl(0 0 {t_hit} 0 {t_hit + 60p} {vdd_dig} {t_hit + 2n} {vdd_dig} {t_hit + 2.06n} 0)
xhit hit hit_source vdd_dig 0 sg13g2_buf_1
vrange range_source 0 0
xrange range_b range_source vdd_dig 0 sg13g2_buf_1

* stand-in comparator output, read through one buffer like the real one
vcompare compare_source 0 pwl(0 0 1000n 0 1000.1n {vdd_dig})
xcompare cmp_out compare_source vdd_dig 0 sg13g2_buf_1

* bridges into and out of the logic
abridge_in [clk rst_n range_b hit_read cmp_out] [d_clk d_rst_n d_range_b d_hit_q d_cmp_out] to_logic
.model to_logic adc_bridge in_low={vdd_dig / 2} in_high={vdd_dig / 2} rise_delay=1p fall_delay=1p

adut [d_clk d_rst_n d_range_b d_hit_q d_cmp_out]
+ [d_hit_clear_n_rtl d_stop_en_rtl d_rst_tac_rtl d_smp_rtl d_rd_rtl d_clk_cmp_rtl d_range_q
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_busy] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bustac_ctrl.vvp"] delay=1p

* registered outputs after the kit flop's least clock-to-output delay, clk_cmp after the clock gate
adelay_clear d_hit_clear_n_rtl d_hit_clear_n flop_output
adelay_stop d_stop_en_rtl d_stop_en flop_output
adelay_rst d_rst_tac_rtl d_rst_tac flop_output
adelay_smp d_smp_rtl d_smp flop_output
adelay_rd d_rd_rtl d_rd flop_output
adelay_clk d_clk_cmp_rtl d_clk_cmp gate_output
.model flop_output d_buffer rise_delay=130p fall_delay=130p
.model gate_output d_buffer rise_delay=50p fall_delay=50p

abridge_out [d_hit_clear_n d_stop_en d_rst_tac d_smp d_rd d_clk_cmp d_valid]
+ [clear_raw stop_raw rst_raw smp_raw rd_raw clk_cmp_raw valid_raw] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_dig} t_rise=30p t_fall=30p

* each output drives its pin through a kit buffer, loaded like the leaf input inverter
xbuf_clear hit_clear_n clear_raw vdd_dig 0 sg13g2_buf_2
xbuf_stop stop_en stop_raw vdd_dig 0 sg13g2_buf_2
xbuf_rst rst_tac rst_raw vdd_dig 0 sg13g2_buf_2
xbuf_smp smp smp_raw vdd_dig 0 sg13g2_buf_2
xbuf_rd rd rd_raw vdd_dig 0 sg13g2_buf_2
xbuf_clk clk_cmp clk_cmp_raw vdd_dig 0 sg13g2_buf_2
xbuf_valid valid valid_raw vdd_dig 0 sg13g2_buf_2
xload_rst rst_load rst_tac vdd_dig 0 sg13g2_inv_1
xload_smp smp_load smp vdd_dig 0 sg13g2_inv_1
xload_rd rd_load rd vdd_dig 0 sg13g2_inv_1
xload_clk clk_load clk_cmp vdd_dig 0 sg13g2_inv_1
xload_valid valid_load valid vdd_dig 0 sg13g2_inv_1

* the ramp gate of kit cells, its ramp_on loaded like the ramp source's input inverter
xgate vdd_dig 0 hit clk hit_clear_n stop_en hit_q ramp_on ramp_gate
xload_ramp ramp_load ramp_on vdd_dig 0 sg13g2_inv_1
xhit_read hit_read hit_q vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd_dig) v(clk) v(hit) v(ramp_on) v(rd) v(clk_cmp) v(rst_tac) v(valid)
tran 10p 1200n
meas tran supply find v(vdd_dig) at=10n
let half = supply / 2

* ramp width against the time from the hit to the stop edge, both at the pins
let ramp_ns = -1
let expected_ns = -1
let t_on = -1
let t_off = -1
let t_in = -1
let t_stop = -1
meas tran t_on when v(ramp_on)=$&half rise=1
meas tran t_off when v(ramp_on)=$&half fall=1 td=$&t_on
meas tran t_in when v(hit)=$&half rise=1
if (t_on > 0) & (t_off > t_on)
  let ramp_ns = (t_off - t_on) * 1e9
  let t_edge = t_off - 3n
  meas tran t_stop when v(clk)=$&half rise=1 td=$&t_edge
  let expected_ns = (t_stop - t_in) * 1e9
end
let ramp_error_ps = (ramp_ns - expected_ns) * 1e3

* conversion time with the stand-in decision
let t_rd = -1
let t_valid = -1
meas tran t_rd when v(rd)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
let conversion_ns = (t_valid - t_in) * 1e9

echo ramp_ns = $&ramp_ns
echo expected_ns = $&expected_ns
echo ramp_error_ps = $&ramp_error_ps
echo conversion_ns = $&conversion_ns
.endc
.end
