ramp source current, range B, headroom and switching glitch
.param rangeb=0 vlevel=0.325
.param ton=20n toff=60n tedge=100p
.csparam vdd_dig={vdd_dig}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* unit and cascode bias from the bias tree, range_q through 1 kohm
iref vdd iref 5u
vrange range_level 0 {rangeb*vdd_dig}
rrange range_level range_q 1k
xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias

* ramp_on through 1 kohm
vdrive drive 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd_dig} {toff} {vdd_dig} {toff+tedge} 0)
rdrive drive ramp_on 1k

* vin held by a source behind 100 ohm, tac input as 330 ff
vlevel level 0 {vlevel}
vmeter level feed 0
rfeed feed vin 100
cin vin 0 330f

xdut vdd 0 vbp vbp_hi vbpc ramp_on vin ramp_source

.control
set num_threads=1
set sources = ( ms1 ms2 ms3 ms4 ms5 ms6 ms7 ms8 ms9 ms10 ms11 ms12 ms13 ms14 ms15 ms16 )
set cascodes = ( mc1 mc2 mc3 mc4 mc5 mc6 mc7 mc8 mc9 mc10 mc11 mc12 mc13 mc14 mc15 mc16 )

* results are kept in variables because each reset starts a new plot
set worst_source = 1
set worst_cascode = 1
set worst_steer = 1
set step = 0

* margins with the ramp on (55 ns) and off (15 ns)
foreach level 0.25 0.325 0.40
  alterparam vlevel = $level
  reset
  save v(ramp_on) i(vmeter)
  foreach dev $sources $cascodes mon moff
    save @n.xdut.x{$dev}.nsg13_lv_pmos[vds] @n.xdut.x{$dev}.nsg13_lv_pmos[vdss]
  end
  tran 10p 90n
  meas tran iavg avg i(vmeter) from=50n to=58n
  let current = -iavg
  set current_$step = "$&current"

  foreach dev $sources
    let margin = @n.xdut.x{$dev}.nsg13_lv_pmos[vds] - @n.xdut.x{$dev}.nsg13_lv_pmos[vdss]
    meas tran on_margin find margin at=55n
    meas tran off_margin find margin at=15n
    if on_margin < $worst_source
      set worst_source = "$&on_margin"
    end
    if off_margin < $worst_source
      set worst_source = "$&off_margin"
    end
  end
  foreach dev $cascodes
    let margin = @n.xdut.x{$dev}.nsg13_lv_pmos[vds] - @n.xdut.x{$dev}.nsg13_lv_pmos[vdss]
    meas tran on_margin find margin at=55n
    meas tran off_margin find margin at=15n
    if on_margin < $worst_cascode
      set worst_cascode = "$&on_margin"
    end
    if off_margin < $worst_cascode
      set worst_cascode = "$&off_margin"
    end
  end
  let margin = @n.xdut.xmon.nsg13_lv_pmos[vds] - @n.xdut.xmon.nsg13_lv_pmos[vdss]
  meas tran on_margin find margin at=55n
  let margin = @n.xdut.xmoff.nsg13_lv_pmos[vds] - @n.xdut.xmoff.nsg13_lv_pmos[vdss]
  meas tran off_margin find margin at=15n
  if on_margin < $worst_steer
    set worst_steer = "$&on_margin"
  end
  if off_margin < $worst_steer
    set worst_steer = "$&off_margin"
  end

  * edge charge beyond the steady current, timed from the pin crossing
  if $step = 1
    let mid = $&vdd_dig / 2
    meas tran rise_cross when v(ramp_on)=mid rise=1
    meas tran rise_charge integ i(vmeter) from=19n to=24n
    meas tran fall_cross when v(ramp_on)=mid fall=1
    meas tran fall_charge integ i(vmeter) from=59n to=64n
    let glitch = -rise_charge - current * (24n - rise_cross)
    let glitch_fall = -fall_charge - current * (fall_cross - 59n)
    set glitch = "$&glitch"
    set glitch_fall = "$&glitch_fall"
  end
  let next = $step + 1
  set step = "$&next"
end

alterparam vlevel = 0.325
alterparam rangeb = 1
reset
save i(vmeter)
tran 10p 90n
meas tran iavg_b avg i(vmeter) from=50n to=58n

let i_f_ua = $current_1 * 1e6
let i_f_b_ua = -iavg_b * 1e6
let i_f_slope_pct = 100 * ($current_2 - $current_0) / $current_1
let glitch_fc = $glitch * 1e15
let glitch_fall_fc = $glitch_fall * 1e15
let headroom_source_mv = $worst_source * 1e3
let headroom_cascode_mv = $worst_cascode * 1e3
let headroom_steer_mv = $worst_steer * 1e3
let headroom_mv = headroom_source_mv
if headroom_cascode_mv < headroom_mv
  let headroom_mv = headroom_cascode_mv
end
if headroom_steer_mv < headroom_mv
  let headroom_mv = headroom_steer_mv
end
echo "i_f_ua = $&i_f_ua"
echo "i_f_b_ua = $&i_f_b_ua"
echo "i_f_slope_pct = $&i_f_slope_pct"
echo "glitch_fc = $&glitch_fc"
echo "glitch_fall_fc = $&glitch_fall_fc"
echo "headroom_source_mv = $&headroom_source_mv"
echo "headroom_cascode_mv = $&headroom_cascode_mv"
echo "headroom_steer_mv = $&headroom_steer_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
