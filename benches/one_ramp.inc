.include spice/bustac.spice
.include benches/ramp_drive.inc

xdut vdd 0 iref range_q ramp_on rst smp rd clk_cmp cmp_out bustac
