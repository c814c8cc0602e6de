comparator_offset: input offset of the comparator alone, for mismatch samples

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

.param vlo=-6m vhi=6m tstart=20n tramp=150n

* supplies
vana vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* preamplifier and timer bias from the bias tree, on its own supply
vbias vdd_bias 0 {vdd}
iref vdd_bias iref 5u
rrange range_q 0 1k
xbias vdd_bias 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref_tree vbnp bias
cw_vbnp vbnp 0 10f

* clock through the kit clock gate
vclock clock_raw 0 pulse(0 {vdd_dig} 2n 60p 60p 3.065n 6.25n)
xgate clk clock_raw vdd_dig vdd_dig 0 sg13g2_lgcp_1

* inn held at 0.55 V and inp ramped through it, both through the same source impedance
vref ref_source 0 0.55
rinn ref_source inn 500
cinn inn 0 1.2p
vinp inp_source 0 pwl(0 {0.55 + vlo} {tstart} {0.55 + vlo} {tstart + tramp} {0.55 + vhi})
rinp inp_source inp 500
cinp inp 0 1.2p

xdut vdd 0 clk inp inn out vbnp comparator
xread cmp_out out vdd_dig 0 sg13g2_buf_1
cread cmp_out 0 2f

.control
set num_threads=1
save v(vdd) v(inp_source) v(ref_source) v(out)

* coarse ramp, 0.5 mV per cycle
tran 20p 180n
meas tran supply find v(vdd) at=10n
let half = supply / 2
set half = "$&half"
let trip_coarse = 1
let t_up = -1
meas tran t_up when v(out)=$half rise=1 td=20n
if t_up > 0
  meas tran vp find v(inp_source) at=$&t_up
  meas tran vn find v(ref_source) at=$&t_up
  let trip_coarse = vp - vn
end

* fine ramp, 0.04 mV per cycle around the coarse trip
* it starts 1 mV below the coarse trip, because the preamplifier lags the coarse ramp by about
* half a millivolt, and the trip is the first rise of out, which must start low
let lo_fine = trip_coarse - 1m
let hi_fine = trip_coarse + 0.2m
alterparam vlo = $&lo_fine
alterparam vhi = $&hi_fine
alterparam tramp = 187.5n
reset
tran 20p 215n
let trip = 1
let t_up = -1
let out_low = 1
meas tran out_low find v(out) at=20n
meas tran t_up when v(out)=$half rise=1 td=20n
if (t_up > 0) & (out_low < 0.2 * $half)
  meas tran vp find v(inp_source) at=$&t_up
  meas tran vn find v(ref_source) at=$&t_up
  let trip = vp - vn
end
let offset_mv = trip * 1e3
echo offset_mv = $&offset_mv
.endc
.end
