* bustac core: ramp source, integrator, C0 sampler and its track gate

.subckt core vdd vss vbp vbp_hi vbpc vbnc vbpl vbplc vref ramp_on rst smp rd vout v0
xramp vdd vss vbp vbp_hi vbpc ramp_on vin ramp_source
xtac vdd vss vbnc vbpl vbplc vref rst vin vout tac
xtrack vdd vss smp rst smp_track track
xsampler vdd vss vbp vbpc smp_track rd vout v0 sampler
.ends core
