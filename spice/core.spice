* bustac core: ramp source, integrator and C0 sampler

.subckt core vdd vss vbp vbp_hi vbpc vbnc vbpl vbplc vref ramp_on rst smp rd vout v0
xramp vdd vss vbp vbp_hi vbpc ramp_on vin ramp_source
xtac vdd vss vbnc vbpl vbplc vref rst vin vout tac
xsampler vdd vss vbp vbpc smp rst rd vout v0 sampler
.ends core
