.include build/core/bustac_block.spice
.include benches/ramp_drive.inc

* a 1 TOhm shunt on every node, because at ss_cold with mismatch a rundown stopped with
* 'timestep too small' at iref without it; it leaks 0.5 pA against the 250 nA restore current
.option rshunt=1e12

xdut vdd 0 iref range_q ramp_on rst smp rd clk_cmp cmp_out bustac_block
