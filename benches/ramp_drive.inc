* one conversion driven by the testbench, the comparator clocked from one cycle into the rundown; the
* ramp gate is left out, so ramp_on comes from a kit buffer
.param tck=6.25n tedge=100p tarm=60n thit=150n
.param rundown=1
.param tstop={thit+tramp} thold={tstop+25n} trd={tstop+31.25n} tend={trd+rundown*(1.25*gain*tramp+150n)+10n}
.csparam tend={tend} trd={trd} thold={thold} thit={thit} logic_level={vdd_dig}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
iref vdd iref 5u

* logic stimulus, each through a kit buffer on vdd_dig
vrst rst_s 0 pwl(0 {vdd_dig} {tarm} {vdd_dig} {tarm+tedge} 0)
* C0 tracks from the start, because with smp low both its plates float at the operating point
vsmp smp_s 0 pwl(0 {vdd_dig} {thold} {vdd_dig} {thold+tedge} 0)
vramp ramp_s 0 pwl(0 0 {thit} 0 {thit+tedge} {vdd_dig} {tstop} {vdd_dig} {tstop+tedge} 0)
vrd rd_s 0 pwl(0 0 {trd} 0 {trd+tedge} {vdd_dig})
vclk clk_s 0 pulse(0 {vdd_dig} {trd+tck} {tedge} {tedge} {tck/2-tedge} {tck})
vrange range_s 0 {rangeq*vdd_dig}

xbrst rst rst_s vdd_dig 0 sg13g2_buf_2
xbsmp smp smp_s vdd_dig 0 sg13g2_buf_2
xbramp ramp_on ramp_s vdd_dig 0 sg13g2_buf_2
xbrd rd rd_s vdd_dig 0 sg13g2_buf_2
xbrange range_q range_s vdd_dig 0 sg13g2_buf_2
xbclk clk_cmp clk_s vdd_dig 0 sg13g2_buf_2

xread cmp_read cmp_out vdd_dig 0 sg13g2_buf_1
