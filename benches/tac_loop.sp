tac_loop: integrator loop gain in its track, hold and reset states

* The loop closes inside the cell (cf, s0 and s1 join vin and vout), so it cannot be cut at a pin.
* Each state is built twice: copy a takes a test current into vin, copy b into vout. The four
* transimpedances give the two-node admittance matrix, whose non-reciprocal part is the forward
* transconductance. The return ratio of that transconductance is the loop gain.

vdd vdd 0 {vdd}
rrange range_q 0 1k

* track
vrst_t rst_src_t 0 0
iref_ta vdd iref_ta 5u
xbias_ta vdd 0 iref_ta range_q vbp_ta vbp_hi_ta vbpc_ta vbnc_ta vbpl_ta vbplc_ta vref_ta vbnp_ta bias
rrst_ta rst_src_t rst_ta 1k
xtac_ta vdd 0 vbnc_ta vbpl_ta vbplc_ta vref_ta rst_ta vin_ta vout_ta tac
xc0_ta0 vout_ta 0 cap_cmim w=14u l=14u m=1
xc0_ta1 vout_ta 0 cap_cmim w=14u l=14u m=1
xc0_ta2 vout_ta 0 cap_cmim w=14u l=14u m=1
xc0_ta3 vout_ta 0 cap_cmim w=14u l=14u m=1
lb_ta vout_ta dc_ta 1g
vs_ta dc_ta vin_ta dc 0
itest_ta 0 vin_ta dc 0 ac 1
iref_tb vdd iref_tb 5u
xbias_tb vdd 0 iref_tb range_q vbp_tb vbp_hi_tb vbpc_tb vbnc_tb vbpl_tb vbplc_tb vref_tb vbnp_tb bias
rrst_tb rst_src_t rst_tb 1k
xtac_tb vdd 0 vbnc_tb vbpl_tb vbplc_tb vref_tb rst_tb vin_tb vout_tb tac
xc0_tb0 vout_tb 0 cap_cmim w=14u l=14u m=1
xc0_tb1 vout_tb 0 cap_cmim w=14u l=14u m=1
xc0_tb2 vout_tb 0 cap_cmim w=14u l=14u m=1
xc0_tb3 vout_tb 0 cap_cmim w=14u l=14u m=1
lb_tb vout_tb dc_tb 1g
vs_tb dc_tb vin_tb dc 0
itest_tb 0 vout_tb dc 0 ac 1

* hold
vrst_h rst_src_h 0 0
iref_ha vdd iref_ha 5u
xbias_ha vdd 0 iref_ha range_q vbp_ha vbp_hi_ha vbpc_ha vbnc_ha vbpl_ha vbplc_ha vref_ha vbnp_ha bias
rrst_ha rst_src_h rst_ha 1k
xtac_ha vdd 0 vbnc_ha vbpl_ha vbplc_ha vref_ha rst_ha vin_ha vout_ha tac
lb_ha vout_ha dc_ha 1g
vs_ha dc_ha vin_ha dc 0
itest_ha 0 vin_ha dc 0 ac 1
iref_hb vdd iref_hb 5u
xbias_hb vdd 0 iref_hb range_q vbp_hb vbp_hi_hb vbpc_hb vbnc_hb vbpl_hb vbplc_hb vref_hb vbnp_hb bias
rrst_hb rst_src_h rst_hb 1k
xtac_hb vdd 0 vbnc_hb vbpl_hb vbplc_hb vref_hb rst_hb vin_hb vout_hb tac
lb_hb vout_hb dc_hb 1g
vs_hb dc_hb vin_hb dc 0
itest_hb 0 vout_hb dc 0 ac 1

* reset
vrst_r rst_src_r 0 {vdd_dig}
iref_ra vdd iref_ra 5u
xbias_ra vdd 0 iref_ra range_q vbp_ra vbp_hi_ra vbpc_ra vbnc_ra vbpl_ra vbplc_ra vref_ra vbnp_ra bias
rrst_ra rst_src_r rst_ra 1k
xtac_ra vdd 0 vbnc_ra vbpl_ra vbplc_ra vref_ra rst_ra vin_ra vout_ra tac
lb_ra vout_ra dc_ra 1g
vs_ra dc_ra vin_ra dc 0
itest_ra 0 vin_ra dc 0 ac 1
iref_rb vdd iref_rb 5u
xbias_rb vdd 0 iref_rb range_q vbp_rb vbp_hi_rb vbpc_rb vbnc_rb vbpl_rb vbplc_rb vref_rb vbnp_rb bias
rrst_rb rst_src_r rst_rb 1k
xtac_rb vdd 0 vbnc_rb vbpl_rb vbplc_rb vref_rb rst_rb vin_rb vout_rb tac
lb_rb vout_rb dc_rb 1g
vs_rb dc_rb vin_rb dc 0
itest_rb 0 vout_rb dc 0 ac 1

.option method=gear reltol=1e-4
.save v(vin_ta) v(vout_ta) v(vref_ta) v(vin_tb) v(vout_tb) v(vref_tb) v(vin_ha) v(vout_ha) v(vref_ha) v(vin_hb) v(vout_hb) v(vref_hb) v(vin_ra) v(vout_ra) v(vref_ra) v(vin_rb) v(vout_rb) v(vref_rb)

.control
set num_threads=1
set pm_track = 360
set pm_hold = 360
set gain_min = 1000
set tau_max = 0
op
let top_t = v(vref_ta) - v(vin_ta)
let top_h = v(vref_ha) - v(vin_ha)
set top_t = "$&top_t"
set top_h = "$&top_h"

* vout at the top, middle and bottom of the ramp
foreach drop 0 0.139 0.278
  let shift_t = $top_t - $drop
  let shift_h = $top_h - $drop
  set shift_t = "$&shift_t"
  set shift_h = "$&shift_h"
  alter vs_ta dc=$shift_t
  alter vs_tb dc=$shift_t
  alter vs_ha dc=$shift_h
  alter vs_hb dc=$shift_h
  ac dec 20 10 10g

  let z11 = v(vin_ta)
  let z21 = v(vout_ta)
  let z12 = v(vin_tb)
  let z22 = v(vout_tb)
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det
  let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac fu_t when loop_mag=1 fall=1
  meas ac phase_t find loop_phase at=fu_t
  let pm_t = 180 + phase_t
  let gain_t = db(y21/y22)
  let tau = 1/(2*pi*fu_t)

  let z11 = v(vin_ha)
  let z21 = v(vout_ha)
  let z12 = v(vin_hb)
  let z22 = v(vout_hb)
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det
  let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac fu_h when loop_mag=1 fall=1
  meas ac phase_h find loop_phase at=fu_h
  let pm_h = 180 + phase_h
  let gain_h = db(y21/y22)

  let gain_t_dc = gain_t[0]
  let gain_h_dc = gain_h[0]
  echo "drop $drop: track pm $&pm_t fu $&fu_t gain $&gain_t_dc, hold pm $&pm_h fu $&fu_h gain $&gain_h_dc"
  let next = min($pm_track, pm_t)
  set pm_track = "$&next"
  let next = min($pm_hold, pm_h)
  set pm_hold = "$&next"
  let next = min(min($gain_min, gain_t[0]), gain_h[0])
  set gain_min = "$&next"
  let next = max($tau_max, tau)
  set tau_max = "$&next"
end

* reset: s1 closes the loop at dc
ac dec 20 10 10g
let z11 = v(vin_ra)
let z21 = v(vout_ra)
let z12 = v(vin_rb)
let z22 = v(vout_rb)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac fu_r when loop_mag=1 fall=1
meas ac phase_r find loop_phase at=fu_r
let pm_r = 180 + phase_r
echo "reset: pm $&pm_r fu $&fu_r"

let pm_track_deg = $pm_track
let pm_hold_deg = $pm_hold
let pm_reset_deg = pm_r
let phase_margin_deg = min(min(pm_track_deg, pm_hold_deg), pm_reset_deg)
let gain_min_db = $gain_min
let tau_track_ns = $tau_max*1e9
echo "pm_track_deg = $&pm_track_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_min_db = $&gain_min_db"
echo "tau_track_ns = $&tau_track_ns"
.endc
.end
