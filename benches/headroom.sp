saturation margins of the sources, cascodes and steering devices, range A
.param rangeq=0 gain=64 tramp=6.5n
.include build/core/bustac_block_leaves.spice
.include benches/ramp_drive.inc
.option method=gear reltol=1e-3

* the core from its schematic leaves, because the extracted core has no device to probe
xdut vdd 0 iref range_q ramp_on rst smp rd clk_cmp cmp_out bustac_block_leaves

.control
set num_threads=1
set fast = ( xms1 xms2 xms3 xms4 xms5 xms6 xms7 xms8 xms9 xms10 xms11 xms12 xms13 xms14 xms15 xms16 )
set fast = ( $fast xmc1 xmc2 xmc3 xmc4 xmc5 xmc6 xmc7 xmc8 xmc9 xmc10 xmc11 xmc12 xmc13 xmc14 xmc15 xmc16 )
set slow = ( xmss xmsc )
set worst = 1
set weakest = none
set steering_worst = 1
set steering_weakest = none

* fast units over the shortest and the longest ramp
alterparam rundown = 0
set ramps = ( 6.5e-9 18.5e-9 )
set number = 0
foreach ramp $ramps
  let next = $number + 1
  set number = "$&next"
  alterparam tramp = $ramp
  reset
  save v(ramp_on)
  foreach device $fast xmon
    save @n.xdut.xcore.xramp.{$device}.nsg13_lv_pmos[vsat]
  end
  tran 0.1n $&tend 0 1n
  foreach device $fast
    let margin = @n.xdut.xcore.xramp.{$device}.nsg13_lv_pmos[vsat]
    if length(margin) < 10
      echo "error: no operating point of xramp.$device"
      quit 1
    end
    meas tran margin_{$device}_{$number} min margin from=$&thit to=$&thold
    let least = margin_{$device}_{$number}
    if least < $worst
      set worst = "$&least"
      set weakest = $device
    end
  end
  let margin = @n.xdut.xcore.xramp.xmon.nsg13_lv_pmos[vsat]
  if length(margin) < 10
    echo "error: no operating point of xramp.xmon"
    quit 1
  end
  meas tran margin_xmon_{$number} min margin from=$&thit to=$&thold
  let least = margin_xmon_{$number}
  if least < $steering_worst
    set steering_worst = "$&least"
    set steering_weakest = xmon
  end
end

* slow unit over a whole rundown from below the lowest held level
alterparam rundown = 1
alterparam tramp = 19e-9
reset
save v(rd) v(xdut.v0) v(xdut.vref)
foreach device $slow xmron
  save @n.xdut.xcore.xsampler.{$device}.nsg13_lv_pmos[vsat]
end
* at ff_hot a step of up to 1 ns stopped the rundown with 'timestep too small' at clk_cmp
tran 0.1n $&tend 0 0.3n
let over = v(xdut.v0) - v(xdut.vref)
meas tran finish when over=0 rise=1 from=$&trd
foreach device $slow
  let margin = @n.xdut.xcore.xsampler.{$device}.nsg13_lv_pmos[vsat]
  if length(margin) < 10
    echo "error: no operating point of xsampler.$device"
    quit 1
  end
  meas tran margin_{$device}_rundown min margin from=$&trd to=$&finish
  let least = margin_{$device}_rundown
  if least < $worst
    set worst = "$&least"
    set weakest = $device
  end
end
let margin = @n.xdut.xcore.xsampler.xmron.nsg13_lv_pmos[vsat]
if length(margin) < 10
  echo "error: no operating point of xsampler.xmron"
  quit 1
end
meas tran margin_xmron_rundown min margin from=$&trd to=$&finish
let least = margin_xmron_rundown
if least < $steering_worst
  set steering_worst = "$&least"
  set steering_weakest = xmron
end

* sources and cascodes must stay saturated, the steering devices below them may enter triode
let headroom = 1000 * $worst
let steering_margin = 1000 * $steering_worst
echo "headroom_mv = $&headroom"
echo "least margin in $weakest"
echo "steering_margin_mv = $&steering_margin"
echo "least steering margin in $steering_weakest"
.endc
.end
