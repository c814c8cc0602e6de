* bustac: ramp gate, bias tree, core and rundown comparator

.subckt bustac vdd vss iref range_q hit clk160 hit_clear_n stop_en rst smp rd clk_cmp hit_q cmp_out
xgate vdd vss hit clk160 hit_clear_n stop_en hit_q ramp_on ramp_gate
xbias vdd vss iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias
xcore vdd vss vbp vbp_hi vbpc vbnc vbpl vbplc vref ramp_on rst smp rd vout v0 core
xcmp vdd vss clk_cmp v0 vref cmp_out vbnp comparator

* estimated wire loads on the bias and reference lines
cw_vbp vbp vss 20f
cw_vbp_hi vbp_hi vss 10f
cw_vbpc vbpc vss 20f
cw_vbnc vbnc vss 5f
cw_vbpl vbpl vss 5f
cw_vbplc vbplc vss 5f
cw_vref vref vss 20f
cw_vbnp vbnp vss 10f

* the ramp gate sits beside the ramp source, about 50 um of Metal2 away
cw_ramp_on ramp_on vss 10f
.ends bustac
