.include spice/bustac.spice
.include benches/ramp_drive.inc

* a 1 TOhm shunt on every node, because at ss_cold with mismatch a rundown stopped with
* 'timestep too small' at iref without it; it leaks 0.5 pA against the 250 nA restore current
.option rshunt=1e12

xdut vdd 0 iref range_q hit clk160 hit_clear_n stop_en rst smp rd clk_cmp hit_q cmp_out bustac
