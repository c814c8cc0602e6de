bias_op: bias tree operating point, unit current and range settling

vdd vdd 0 {vdd}
vtac vdd_tac 0 {vdd}
vload vdd_load 0 {vdd}

* reference current, counted in the supply of the bias tree
iref vdd iref 5u

* range_q high from 1 us to 8 us, through 1 kOhm
vrange range_src 0 pwl(0 0 1u 0 1.0001u {vdd_dig} 8u {vdd_dig} 8.0001u 0)
rrange range_src range_q 1k

xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias

* ramp source: 8 units on vbp, 8 on vbp_hi, one slow unit on vbp
vsink sink 0 0.35
vunit unit_out 0 0.35
vunit_hi unit_hi_out 0 0.35
xsu unit_node vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xcu unit_out vbpc unit_node vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xsh unit_hi_node vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xch unit_hi_out vbpc unit_hi_node vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs1 n1 vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc1 sink vbpc n1 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs2 n2 vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc2 sink vbpc n2 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs3 n3 vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc3 sink vbpc n3 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs4 n4 vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc4 sink vbpc n4 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs5 n5 vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc5 sink vbpc n5 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs6 n6 vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc6 sink vbpc n6 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs7 n7 vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc7 sink vbpc n7 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs8 n8 vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc8 sink vbpc n8 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs9 n9 vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc9 sink vbpc n9 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs10 n10 vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc10 sink vbpc n10 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs11 n11 vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc11 sink vbpc n11 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs12 n12 vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc12 sink vbpc n12 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs13 n13 vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc13 sink vbpc n13 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xs14 n14 vbp_hi vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xc14 sink vbpc n14 vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1
xss nslow vbp vdd_load vdd_load sg13_lv_pmos w=1u l=9u ng=1 m=1
xcs sink vbpc nslow vdd_load sg13_lv_pmos w=1u l=1u ng=1 m=1

* integrator held in reset loads vbnc, vbpl, vbplc and vref
vrst rst 0 {vdd_dig}
xtac vdd_tac 0 vbnc vbpl vbplc vref rst tac_in tac_out tac

.option method=gear reltol=1e-4
.save v(vdd_load) v(unit_node) v(vref) v(vbp) v(vbp_hi) v(vbpc) v(vbnc) v(vbpl) v(vbplc) i(vdd) i(vunit) i(vunit_hi)

.control
set num_threads=1
op
let vref_v = v(vref)
let vbp_v = v(vbp)
let unit_current_ua = i(vunit)*1e6
let supply_ua = -i(vdd)*1e6
let unit_margin_mv = (v(vdd_load) - v(unit_node) - abs(@n.xsu.nsg13_lv_pmos[vdss]))*1e3
echo "vref_v = $&vref_v"
echo "vbp_v = $&vbp_v"
echo "unit_current_ua = $&unit_current_ua"
echo "supply_ua = $&supply_ua"
echo "unit_margin_mv = $&unit_margin_mv"
print v(vbpc) v(vbnc) v(vbpl) v(vbplc)

tran 2n 15u
let i_hi = -i(vunit_hi)
let i_on = -i(vunit)
meas tran off_final find i_hi at=7.9u
meas tran on_final find i_hi at=14.9u
meas tran on_ref find i_on at=14.9u
let band = 1e-3*abs(on_ref)
let err_off = abs(i_hi - off_final) - band
let err_on = abs(i_hi - on_final) - band
meas tran t_off when err_off=0 cross=last from=1u to=7.9u
meas tran t_on when err_on=0 cross=last from=8u to=14.9u
if t_off < 1u
  echo "settle_us = failed (off edge)"
else
  if t_on < 8u
    echo "settle_us = failed (on edge)"
  else
    let settle_off = (t_off - 1u)*1e6
    let settle_on = (t_on - 8u)*1e6
    let settle_us = max(settle_off, settle_on)
    echo "settle_off_us = $&settle_off"
    echo "settle_on_us = $&settle_on"
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
