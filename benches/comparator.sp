comparator offset, decision time, supply current, clear and kickback

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

.param vlo=-8m vhi=8m tstart=20n tramp=400n tstop=440n
.param dkick=0

* supplies
vana vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* preamplifier and timer bias from the bias tree, on its own supply
vbias vdd_bias 0 {vdd}
iref vdd_bias iref 5u
rrange range_q 0 1k
xbias vdd_bias 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref_tree vbnp bias
cw_vbnp vbnp 0 10f

* clock through the kit clock gate, stopped low at tstop
vclock clock_raw 0 pulse(0 {vdd_dig} 2n 60p 60p 3.065n 6.25n)
venable enable 0 pwl(0 {vdd_dig} {tstop} {vdd_dig} {tstop + 100p} 0)
xgate clk clock_raw enable vdd_dig 0 sg13g2_lgcp_1

* inn held at 0.55 V and inp ramped through it
* both inputs get the same source impedance, so kickback that has not settled at the next edge cancels
vref ref_source 0 0.55
rinn ref_source inn 500
cinn inn 0 1.2p
vinp inp_source 0 pwl(0 {0.55 + vlo} {tstart} {0.55 + vlo} {tstart + tramp} {0.55 + vhi})
rinp inp_source inp 500
cinp inp 0 1.2p

xdut vdd 0 clk inp inn out vbnp comparator

* the logic reads out through one buffer
xread cmp_out out vdd_dig 0 sg13g2_buf_1
cread cmp_out 0 2f

* kickback pair: inp held only by C0 and I_S, inn by the vref follower
* the second copy never clocks, so the difference of the two inp nodes is what the clock draws
* the ideal switches release both inp nodes at the same level before the clock starts
vkick_enable kick_enable 0 pwl(0 0 31n 0 31.1n {vdd_dig})
xkick_gate kick_clk clock_raw kick_enable vdd_dig 0 sg13g2_lgcp_1
xhold_gate hold_clk clock_raw 0 vdd_dig 0 sg13g2_lgcp_1
vkick_level kick_level 0 {0.55 + dkick}
vkick_release release 0 pwl(0 1 10n 1 10.1n 0)
skick kick_level inpk release 0 kick_switch
shold kick_level inpr release 0 kick_switch
.model kick_switch sw(vt=0.5 vh=0 ron=100 roff=1e15)
vkick_supply vdd_kick 0 {vdd}
cinp_kick inpk 0 1.25p
islow_kick vdd_kick inpk 0.25u
cinp_hold inpr 0 1.25p
islow_hold vdd_kick inpr 0.25u
rinn_kick ref_source innk 5k
cinn_kick innk 0 2p
rinn_hold ref_source innr 5k
cinn_hold innr 0 2p
xkick vdd_kick 0 kick_clk inpk innk outk vbnp comparator
xhold vdd_kick 0 hold_clk inpr innr outr vbnp comparator
xkick_read kick_read outk vdd_dig 0 sg13g2_buf_1
xhold_read hold_read outr vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(clk) v(inp_source) v(ref_source) v(out) i(vana)
save v(kick_clk) v(inpk) v(inpr)

* coarse ramp, 0.25 mV per cycle, then the clock is stopped
tran 20p 560n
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
let i_mean = 0
meas tran i_mean avg i(vana) from=20n to=420n
let out_min = 0
meas tran out_min min v(out) from=400n to=440n
let out_end = supply
meas tran out_end find v(out) at=550n
let t_clear = -1
meas tran t_clear when v(out)=$half fall=1 td=440n
let t_last = 0
meas tran t_last when v(clk)=$half fall=last
let clear_ok = 0
if (out_min > 0.9 * supply) & (out_end < 0.1 * supply) & (t_clear > 0)
  let clear_ok = 1
end
let clear_ns = (t_clear - t_last) * 1e9
if clear_ok = 0
  let clear_ns = 999
end

* the clear must wait out a whole clock period and finish within the 130 ns that the clock stops
let hold_margin = clear_ns - 6.25
let clear_margin = 130 - clear_ns
set hold_margin_ns = "$&hold_margin"
set clear_margin_ns = "$&clear_margin"
let supply_ua = -i_mean * 1e6
set supply_ua = "$&supply_ua"
set clear_ok = "$&clear_ok"
set clear_ns = "$&clear_ns"

* fine ramp, 0.01 mV per cycle around the coarse trip
* it starts 0.6 mV below the coarse trip, because the preamplifier lags the coarse ramp by a few
* tenths of a millivolt, and the trip is the first rise of out, which must start low
let lo_fine = trip_coarse - 0.6m
let hi_fine = trip_coarse + 0.15m
alterparam vlo = $&lo_fine
alterparam vhi = $&hi_fine
alterparam tramp = 468.75n
alterparam tstop = 1u
reset
tran 20p 500n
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
set offset_mv = "$&offset_mv"

* step from 0.2 mV below the trip to 0.2 mV above, 1 ns after a clock edge
let lo_step = trip - 0.2m
let hi_step = trip + 0.2m
alterparam vlo = $&lo_step
alterparam vhi = $&hi_step
alterparam tstart = 121.75n
alterparam tramp = 20p
reset
tran 20p 150n
let decision = -1
meas tran decision trig v(clk) val=$half rise=21 targ v(out) val=$half rise=1 td=120n
let decision_ns = decision * 1e9
if decision < 0
  let decision_ns = 99
end

* kickback at inp - inn from -0.28 V to +0.01 V, read just before each of the first twelve edges
set decision_ns = "$&decision_ns"
set kick_fc = 0
set kick_mv = 0
set cin_clock_ff = 0
alterparam tstart = 20n
alterparam tramp = 400n
alterparam vlo = -8m
alterparam vhi = 8m
foreach level -0.28 -0.2 -0.1 -0.05 -0.02 0 0.01
  alterparam dkick = $level
  reset
  tran 20p 112n
  let drift = v(inpk) - v(inpr)
  let drift_size = abs(drift)
  let spike = 1
  meas tran spike max drift_size from=15n to=112n
  let spike_mv = spike * 1e3
  if spike_mv > $kick_mv
    set kick_mv = "$&spike_mv"
  end
  let previous = 1
  meas tran previous find drift at=33.2n
  let cycle = 1
  while cycle < 13
    let t_edge = 33.2n + cycle * 6.25n
    let now = 1
    meas tran now find drift at=$&t_edge
    let step_fc = abs(now - previous) * 1.25p * 1e15
    if step_fc > $kick_fc
      set kick_fc = "$&step_fc"
    end
    let previous = now
    let cycle = cycle + 1
  end
  let t_a = 33.2n + 3 * 6.25n
  let t_b = 33.2n + 12 * 6.25n
  let ka = 0
  let kb = 1
  let ra = 0
  let rb = 0
  meas tran ka find v(inpk) at=$&t_a
  meas tran kb find v(inpk) at=$&t_b
  meas tran ra find v(inpr) at=$&t_a
  meas tran rb find v(inpr) at=$&t_b
  let dcin = 1.25p * ((rb - ra) / (kb - ka) - 1) * 1e15
  if abs(dcin) > abs($cin_clock_ff)
    set cin_clock_ff = "$&dcin"
  end
  let drift_mv = now * 1e3
  echo kick at $level: spike_mv = $&spike_mv drift_mv = $&drift_mv dcin_ff = $&dcin
end

echo offset_mv = $offset_mv
echo decision_ns = $decision_ns
echo supply_ua = $supply_ua
echo clear_ok = $clear_ok
echo clear_ns = $clear_ns
echo hold_margin_ns = $hold_margin_ns
echo clear_margin_ns = $clear_margin_ns
echo kick_fc = $kick_fc
echo kick_mv = $kick_mv
echo cin_clock_ff = $cin_clock_ff
.endc
.end
