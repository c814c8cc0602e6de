* the integrator's neighbours as core and bustac place them: the ramp source on vin, the sampler
* on vout and the comparator's input on v0, every control line from a kit buffer

.subckt tac_loads vdd vss vdd_dig vbp vbp_hi vbpc ramp_level smp_level vin vout v0
xbramp ramp_on ramp_level vdd_dig vss sg13g2_buf_2
xbsmp smp smp_level vdd_dig vss sg13g2_buf_2
xbrd rd vss vdd_dig vss sg13g2_buf_2

xramp vdd vss vbp vbp_hi vbpc ramp_on vin ramp_source
xsampler vdd vss vbp vbpc smp rd vout v0 sampler

* the comparator's preamplifier input (35 to 55 fF) is a capacitor here, because the leaf's output
* latch has no defined state at an operating point and the copies then fail to converge
cin_cmp v0 vss 45f

* estimated wire loads of the schematic leaves
cw_ramp_on ramp_on vss 10f
cw_vin vin vss 4f
cw_vout vout vss 12f
.ends tac_loads
