sampler pedestal, slow current and restore slope
.param vlevel=0.425 smp_low=1 rd_high=0
.param tsmp=30n trd=36.25n tedge=100p
.csparam vdd_dig={vdd_dig} trd={trd}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* unit and cascode bias from the bias tree
iref vdd iref 5u
rrange range_q 0 1k
xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias

* smp falls and rd rises one clock later, each through 1 kohm
vsmp smp_drive 0 pwl(0 {vdd_dig} {tsmp} {vdd_dig} {tsmp+tedge} {vdd_dig*(1-smp_low)})
rsmp smp_drive smp 1k
vrd rd_drive 0 pwl(0 0 {trd} 0 {trd+tedge} {vdd_dig*rd_high})
rrd rd_drive rd 1k

* vout from a source behind 100 ohm, comparator input on v0
vlevel level 0 {vlevel}
vmeter level feed 0
rfeed feed vout 100
cload v0 0 15f

xdut vdd 0 vbp vbpc smp rd vout v0 sampler

* fast source of the same bias for the current ratio, on while rd is high
vramp ramp_drive 0 pwl(0 0 {trd} 0 {trd+tedge} {vdd_dig*rd_high*(1-smp_low)})
rramp ramp_drive ramp_on 1k
vin_level in_level 0 0.325
vin_meter in_level in_feed 0
rin in_feed vin 100
cin vin 0 330f
xfast vdd 0 vbp vbp_hi vbpc ramp_on vin ramp_source

.control
set num_threads=1

* held pedestal at five levels from vref - 0.25 v to vref
alterparam smp_low = 1
alterparam rd_high = 1
set levels = ( 0.30 0.3625 0.425 0.4875 0.55 )
set step = 0
set lowest = 1e6
set highest = -1e6
foreach level $levels
  alterparam vlevel = $level
  reset
  save v(smp) v(rd) v(vout) v(v0)
  tran 10p 80n
  let mid = $&vdd_dig / 2
  let first = 10n
  let second = 30n
  meas tran before find v(vout) at=29n
  meas tran rd_cross when v(rd)=mid rise=1
  let t1 = rd_cross + first
  let t2 = rd_cross + second
  meas tran v1 find v(v0) at=t1
  meas tran v2 find v(v0) at=t2
  let held = v1 - (v2 - v1) * first / (second - first)
  let pedestal = 1e3 * (held - before)
  set pedestal_$step = "$&pedestal"
  if pedestal < $lowest
    set lowest = "$&pedestal"
  end
  if pedestal > $highest
    set highest = "$&pedestal"
  end
  let next = $step + 1
  set step = "$&next"
end

* restore slope near both ends of a long rundown
alterparam vlevel = 0.27
reset
save v(rd) v(v0)
tran 100p 1600n
meas tran t_low_1 when v(v0)=0.28 rise=1 from=$&trd
meas tran t_low_2 when v(v0)=0.30 rise=1 from=$&trd
meas tran t_high_1 when v(v0)=0.53 rise=1
meas tran t_high_2 when v(v0)=0.55 rise=1
let slope_low = 0.02 / (t_low_2 - t_low_1)
let slope_high = 0.02 / (t_high_2 - t_high_1)
let restore = 200 * (slope_high - slope_low) / (slope_high + slope_low)
set restore = "$&restore"

* slow current and stack margins through the closed top switch, fast current alongside
alterparam smp_low = 0
set worst = 1
set part = 0
foreach level 0.21 0.425 0.61
  alterparam vlevel = $level
  reset
  save i(vmeter) i(vin_meter)
  foreach dev mss msc
    save @n.xdut.x{$dev}.nsg13_lv_pmos[vds] @n.xdut.x{$dev}.nsg13_lv_pmos[vdss]
  end
  tran 10p 70n
  foreach dev mss msc
    let margin = @n.xdut.x{$dev}.nsg13_lv_pmos[vds] - @n.xdut.x{$dev}.nsg13_lv_pmos[vdss]
    meas tran stack_margin find margin at=65n
    if stack_margin < $worst
      set worst = "$&stack_margin"
    end
  end
  meas tran idle avg i(vmeter) from=15n to=28n
  meas tran on avg i(vmeter) from=55n to=68n
  let slow = idle - on
  set slow_$part = "$&slow"
  meas tran fast avg i(vin_meter) from=55n to=68n
  set fast = "$&fast"
  let next = $part + 1
  set part = "$&next"
end

let pedestal_spread_mv = $highest - $lowest
let i_s_ua = 1e6 * $slow_1
let i_s_change_pct = 100 * ($slow_2 - $slow_0) / $slow_1
let i_f_ua = -1e6 * $fast
let headroom_mv = 1e3 * $worst
let ratio_error_pct = 100 * (i_f_ua / (16 * i_s_ua) - 1)
let restore_slope_pct = $restore
echo "pedestal_030_mv = $pedestal_0"
echo "pedestal_036_mv = $pedestal_1"
echo "pedestal_043_mv = $pedestal_2"
echo "pedestal_049_mv = $pedestal_3"
echo "pedestal_055_mv = $pedestal_4"
echo "pedestal_spread_mv = $&pedestal_spread_mv"
echo "i_s_ua = $&i_s_ua"
echo "i_s_change_pct = $&i_s_change_pct"
echo "headroom_mv = $&headroom_mv"
echo "restore_slope_pct = $&restore_slope_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
