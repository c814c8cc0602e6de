tac_loop: integrator loop gain in its track, hold and reset states
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/loop_loads.inc

* The loop closes inside the cell (cf, s0 and s1 join vin and vout), so it cannot be cut at a pin.
* Each state is built twice: copy a takes a test current into vin, copy b into vout. The four
* transimpedances give the two-node admittance matrix, whose non-reciprocal part is the forward
* transconductance. The return ratio of that transconductance is the loop gain.

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vlow low_s 0 0
vhigh high_s 0 {vdd_dig}
rrange range_q 0 1k

* v0 keeps a held level of its own while the sampler's switches are open, through an inductor
* that is open at every analysed frequency, because with both plates floating the operating
* point failed at ss_cold
vheld held 0 0.4

* track with the ramp source steered to its dump
iref_a_t vdd iref_a_t 5u
xbias_a_t vdd 0 iref_a_t range_q vbp_a_t vbp_hi_a_t vbpc_a_t vbnc_a_t vbpl_a_t vbplc_a_t vref_a_t vbnp_a_t bias
xbrst_a_t rst_a_t low_s vdd_dig 0 sg13g2_buf_2
xtac_a_t vdd 0 vbnc_a_t vbpl_a_t vbplc_a_t vref_a_t rst_a_t vin_a_t vout_a_t tac
xload_a_t vdd 0 vdd_dig vbp_a_t vbp_hi_a_t vbpc_a_t low_s high_s vin_a_t vout_a_t v0_a_t tac_loads
lb_a_t vout_a_t dc_a_t 1g
vs_a_t dc_a_t vin_a_t dc 0
itest_a_t 0 vin_a_t dc 0 ac 1
iref_b_t vdd iref_b_t 5u
xbias_b_t vdd 0 iref_b_t range_q vbp_b_t vbp_hi_b_t vbpc_b_t vbnc_b_t vbpl_b_t vbplc_b_t vref_b_t vbnp_b_t bias
xbrst_b_t rst_b_t low_s vdd_dig 0 sg13g2_buf_2
xtac_b_t vdd 0 vbnc_b_t vbpl_b_t vbplc_b_t vref_b_t rst_b_t vin_b_t vout_b_t tac
xload_b_t vdd 0 vdd_dig vbp_b_t vbp_hi_b_t vbpc_b_t low_s high_s vin_b_t vout_b_t v0_b_t tac_loads
lb_b_t vout_b_t dc_b_t 1g
vs_b_t dc_b_t vin_b_t dc 0
itest_b_t 0 vout_b_t dc 0 ac 1

* track with the ramp running
iref_a_p vdd iref_a_p 5u
xbias_a_p vdd 0 iref_a_p range_q vbp_a_p vbp_hi_a_p vbpc_a_p vbnc_a_p vbpl_a_p vbplc_a_p vref_a_p vbnp_a_p bias
xbrst_a_p rst_a_p low_s vdd_dig 0 sg13g2_buf_2
xtac_a_p vdd 0 vbnc_a_p vbpl_a_p vbplc_a_p vref_a_p rst_a_p vin_a_p vout_a_p tac
xload_a_p vdd 0 vdd_dig vbp_a_p vbp_hi_a_p vbpc_a_p high_s high_s vin_a_p vout_a_p v0_a_p tac_loads
lb_a_p vout_a_p dc_a_p 1g
vs_a_p dc_a_p vin_a_p dc 0
itest_a_p 0 vin_a_p dc 0 ac 1
iref_b_p vdd iref_b_p 5u
xbias_b_p vdd 0 iref_b_p range_q vbp_b_p vbp_hi_b_p vbpc_b_p vbnc_b_p vbpl_b_p vbplc_b_p vref_b_p vbnp_b_p bias
xbrst_b_p rst_b_p low_s vdd_dig 0 sg13g2_buf_2
xtac_b_p vdd 0 vbnc_b_p vbpl_b_p vbplc_b_p vref_b_p rst_b_p vin_b_p vout_b_p tac
xload_b_p vdd 0 vdd_dig vbp_b_p vbp_hi_b_p vbpc_b_p high_s high_s vin_b_p vout_b_p v0_b_p tac_loads
lb_b_p vout_b_p dc_b_p 1g
vs_b_p dc_b_p vin_b_p dc 0
itest_b_p 0 vout_b_p dc 0 ac 1

* hold, the sampler's switches open
iref_a_h vdd iref_a_h 5u
xbias_a_h vdd 0 iref_a_h range_q vbp_a_h vbp_hi_a_h vbpc_a_h vbnc_a_h vbpl_a_h vbplc_a_h vref_a_h vbnp_a_h bias
xbrst_a_h rst_a_h low_s vdd_dig 0 sg13g2_buf_2
xtac_a_h vdd 0 vbnc_a_h vbpl_a_h vbplc_a_h vref_a_h rst_a_h vin_a_h vout_a_h tac
xload_a_h vdd 0 vdd_dig vbp_a_h vbp_hi_a_h vbpc_a_h low_s low_s vin_a_h vout_a_h v0_a_h tac_loads
lb_a_h vout_a_h dc_a_h 1g
vs_a_h dc_a_h vin_a_h dc 0
lv0_a_h v0_a_h held 1g
itest_a_h 0 vin_a_h dc 0 ac 1
iref_b_h vdd iref_b_h 5u
xbias_b_h vdd 0 iref_b_h range_q vbp_b_h vbp_hi_b_h vbpc_b_h vbnc_b_h vbpl_b_h vbplc_b_h vref_b_h vbnp_b_h bias
xbrst_b_h rst_b_h low_s vdd_dig 0 sg13g2_buf_2
xtac_b_h vdd 0 vbnc_b_h vbpl_b_h vbplc_b_h vref_b_h rst_b_h vin_b_h vout_b_h tac
xload_b_h vdd 0 vdd_dig vbp_b_h vbp_hi_b_h vbpc_b_h low_s low_s vin_b_h vout_b_h v0_b_h tac_loads
lb_b_h vout_b_h dc_b_h 1g
vs_b_h dc_b_h vin_b_h dc 0
lv0_b_h v0_b_h held 1g
itest_b_h 0 vout_b_h dc 0 ac 1

* reset, the sampler closed on vout, because the core's track gate closes it whenever rst is high
iref_a_r vdd iref_a_r 5u
xbias_a_r vdd 0 iref_a_r range_q vbp_a_r vbp_hi_a_r vbpc_a_r vbnc_a_r vbpl_a_r vbplc_a_r vref_a_r vbnp_a_r bias
xbrst_a_r rst_a_r high_s vdd_dig 0 sg13g2_buf_2
xtac_a_r vdd 0 vbnc_a_r vbpl_a_r vbplc_a_r vref_a_r rst_a_r vin_a_r vout_a_r tac
xload_a_r vdd 0 vdd_dig vbp_a_r vbp_hi_a_r vbpc_a_r low_s high_s vin_a_r vout_a_r v0_a_r tac_loads
lb_a_r vout_a_r dc_a_r 1g
vs_a_r dc_a_r vin_a_r dc 0
itest_a_r 0 vin_a_r dc 0 ac 1
iref_b_r vdd iref_b_r 5u
xbias_b_r vdd 0 iref_b_r range_q vbp_b_r vbp_hi_b_r vbpc_b_r vbnc_b_r vbpl_b_r vbplc_b_r vref_b_r vbnp_b_r bias
xbrst_b_r rst_b_r high_s vdd_dig 0 sg13g2_buf_2
xtac_b_r vdd 0 vbnc_b_r vbpl_b_r vbplc_b_r vref_b_r rst_b_r vin_b_r vout_b_r tac
xload_b_r vdd 0 vdd_dig vbp_b_r vbp_hi_b_r vbpc_b_r low_s high_s vin_b_r vout_b_r v0_b_r tac_loads
lb_b_r vout_b_r dc_b_r 1g
vs_b_r dc_b_r vin_b_r dc 0
itest_b_r 0 vout_b_r dc 0 ac 1
.option method=gear reltol=1e-4
.save v(vin_a_t) v(vout_a_t) v(vref_a_t) v(vin_b_t) v(vout_b_t) v(vin_a_p) v(vout_a_p) v(vref_a_p) v(vin_b_p)
.save v(vout_b_p) v(vin_a_h) v(vout_a_h) v(vref_a_h) v(vin_b_h) v(vout_b_h) v(vin_a_r) v(vout_a_r) v(vin_b_r)
.save v(vout_b_r)

.control
set num_threads=1
set pm_track = 360
set pm_hold = 360
set pm_reset = 360
set gain_min = 1000
set tau_max = 0
set failed = 0
op
let top_t = v(vref_a_t) - v(vin_a_t)
let top_p = v(vref_a_p) - v(vin_a_p)
let top_h = v(vref_a_h) - v(vin_a_h)
set top_t = "$&top_t"
set top_p = "$&top_p"
set top_h = "$&top_h"
let held_level = v(vref_a_h) - 0.139
alter vheld dc=$&held_level

* vout at the top, middle and bottom of the ramp
foreach drop 0 0.139 0.278
  let shift_t = $top_t - $drop
  let shift_p = $top_p - $drop
  let shift_h = $top_h - $drop
  set shift_t = "$&shift_t"
  set shift_p = "$&shift_p"
  set shift_h = "$&shift_h"
  alter vs_a_t dc=$shift_t
  alter vs_b_t dc=$shift_t
  alter vs_a_p dc=$shift_p
  alter vs_b_p dc=$shift_p
  alter vs_a_h dc=$shift_h
  alter vs_b_h dc=$shift_h
  ac dec 20 10 10g

  foreach state t p h r
    let z11 = v(vin_a_$state)
    let z21 = v(vout_a_$state)
    let z12 = v(vin_b_$state)
    let z22 = v(vout_b_$state)
    let det = z11*z22 - z12*z21
    let y11 = z22/det
    let y12 = -z12/det
    let y21 = -z21/det
    let y22 = z11/det
    let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
    let loop_mag = mag(loop)
    let loop_phase = cph(loop)*180/pi
    let fu = -1
    let phase = 0
    meas ac fu when loop_mag=1 fall=1
    meas ac phase find loop_phase at=fu
    if fu <= 0
      echo "error: the loop gain of state $state does not cross unity"
      set failed = 1
    end
    let pm = 180 + phase
    let gain = db(mag(y21[0]/y22[0]))
    echo "drop $drop, state $state: pm $&pm fu $&fu gain $&gain"
    let pm_$state = pm
    let fu_$state = fu
    let gain_$state = gain
  end

  let next = min($pm_track, min(pm_t, pm_p))
  set pm_track = "$&next"
  let next = min($pm_hold, pm_h)
  set pm_hold = "$&next"
  let next = min($pm_reset, pm_r)
  set pm_reset = "$&next"
  let next = min(min($gain_min, gain_t), min(gain_p, gain_h))
  set gain_min = "$&next"
  let next = max($tau_max, 1/(2*pi*min(fu_t, fu_p)))
  set tau_max = "$&next"
end

let pm_track_deg = $pm_track
let pm_hold_deg = $pm_hold
let pm_reset_deg = $pm_reset
let phase_margin_deg = min(min(pm_track_deg, pm_hold_deg), pm_reset_deg)
let gain_min_db = $gain_min
let tau_track_ns = $tau_max*1e9
echo "pm_track_deg = $&pm_track_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "gain_min_db = $&gain_min_db"
echo "tau_track_ns = $&tau_track_ns"
if $failed = 0
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "phase_margin_deg = failed"
end
.endc
.end
