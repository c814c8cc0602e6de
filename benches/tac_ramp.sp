tac_ramp: integrator ramps of 6.5 and 18.5 ns with C0 attached, vref recovery after a reset

vdd vdd 0 {vdd}
iref vdd iref 5u
rrange range_q 0 1k

xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias
xtac vdd 0 vbnc vbpl vbplc vref rst vin vout tac

* c0 as four unit capacitors on vout
xc0a vout 0 cap_cmim w=14u l=14u m=1
xc0b vout 0 cap_cmim w=14u l=14u m=1
xc0c vout 0 cap_cmim w=14u l=14u m=1
xc0d vout 0 cap_cmim w=14u l=14u m=1

* reset: 0 to 20 ns, 100 to 200 ns, from 300 ns on
vrst rst_src 0 pwl(0 {vdd_dig} 20n {vdd_dig} 20.1n 0 100n 0 100.1n {vdd_dig} 200n {vdd_dig} 200.1n 0
+ 300n 0 300.1n {vdd_dig})
rrst rst_src rst 1k

* fast current, 6.5 ns from 60 ns and 18.5 ns from 240 ns (between half points)
iramp 0 vin pwl(0 0 60n 0 60.1n 4u 66.5n 4u 66.6n 0 240n 0 240.1n 4u 258.5n 4u 258.6n 0)

* unit capacitor alone, to read this corner's cf
vcap cap_node 0 dc 0 ac 1
xcref cap_node 0 cap_cmim w=14u l=14u m=1

.option method=gear reltol=1e-4
.save v(vout) v(vin) v(vref) i(vcap)
+ @n.xtac.xmin.nsg13_lv_nmos[vds] @n.xtac.xmin.nsg13_lv_nmos[vdss]
+ @n.xtac.xmcn.nsg13_lv_nmos[vds] @n.xtac.xmcn.nsg13_lv_nmos[vdss]

.control
set num_threads=1
let ifast = 4u
ac lin 1 1meg 1meg
let cf_ff = imag(i(vcap))/(-2*pi*1meg)*1e15
let cf = cf_ff*1e-15
echo "cf_ff = $&cf_ff"
set cf_value = $&cf

tran 5p 420n
let cf = $cf_value
let slope_ideal = ifast/cf
meas tran va1 find v(vout) at=63n
meas tran vb1 find v(vout) at=66n
meas tran va2 find v(vout) at=245n
meas tran vb2 find v(vout) at=257n
let slope1 = (va1 - vb1)/3n
let slope2 = (va2 - vb2)/12n
let err1 = (slope1/slope_ideal - 1)*100
let err2 = (slope2/slope_ideal - 1)*100
let slope_mv_ns = slope2*1e-6
echo "slope_mv_ns = $&slope_mv_ns"
echo "slope_error_short_pct = $&err1"
echo "slope_error_long_pct = $&err2"
let slope_error_pct = err2
echo "slope_error_pct = $&slope_error_pct"

* held steps against the charge put in
meas tran start1 find v(vout) at=59.9n
meas tran held1 find v(vout) at=93n
meas tran start2 find v(vout) at=239.9n
meas tran held2 find v(vout) at=285n
let step_error_short_pct = ((start1 - held1)/(ifast*6.5n/cf) - 1)*100
let step_error_long_pct = ((start2 - held2)/(ifast*18.5n/cf) - 1)*100
echo "step_error_short_pct = $&step_error_short_pct"
echo "step_error_long_pct = $&step_error_long_pct"
meas tran vref_rest find v(vref) at=239n
let vout_start_mv = (start2 - vref_rest)*1e3
let swing_long_mv = (start2 - held2)*1e3
echo "vout_start_mv = $&vout_start_mv"
echo "swing_long_mv = $&swing_long_mv"

* vin during the ramps
meas tran vin_max1 max v(vin) from=60n to=93n
meas tran vin_min1 min v(vin) from=60n to=93n
meas tran vin_max2 max v(vin) from=240n to=285n
meas tran vin_min2 min v(vin) from=240n to=285n
let exc1 = (vin_max1 - vin_min1)*1e3
let exc2 = (vin_max2 - vin_min2)*1e3
let vin_excursion_mv = max(exc1, exc2)
let vin_low_v = min(vin_min1, vin_min2)
let vin_high_v = max(vin_max1, vin_max2)
echo "vin_excursion_mv = $&vin_excursion_mv"
echo "vin_low_v = $&vin_low_v"
echo "vin_high_v = $&vin_high_v"

* saturation of the input and cascode devices over the long ramp
let margin_in = @n.xtac.xmin.nsg13_lv_nmos[vds] - @n.xtac.xmin.nsg13_lv_nmos[vdss]
let margin_cas = @n.xtac.xmcn.nsg13_lv_nmos[vds] - @n.xtac.xmcn.nsg13_lv_nmos[vdss]
meas tran min_in min margin_in from=240n to=285n
meas tran min_cas min margin_cas from=240n to=285n
let sat_margin_mv = min(min_in, min_cas)*1e3
let sat_margin_in_mv = min_in*1e3
let sat_margin_cas_mv = min_cas*1e3
echo "sat_margin_in_mv = $&sat_margin_in_mv"
echo "sat_margin_cas_mv = $&sat_margin_cas_mv"
echo "sat_margin_mv = $&sat_margin_mv"

* vref 90 ns after the reset at 300 ns, against its rest before that reset
meas tran vref_before find v(vref) at=299.9n
meas tran vref_after find v(vref) at=390n
meas tran vref_dip min v(vref) from=300n to=390n
let vref_recovery_mv = abs(vref_after - vref_before)*1e3
let vref_dip_mv = (vref_before - vref_dip)*1e3
echo "vref_dip_mv = $&vref_dip_mv"
echo "vref_recovery_mv = $&vref_recovery_mv"
.endc
.end
