sampled ramp linearity, range A
.param rangeq=0 gain=64 tramp=6.5n
.include benches/one_ramp.inc
.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set fast = ( xms1 xms2 xms3 xms4 xms5 xms6 xms7 xms8 xms9 xms10 xms11 xms12 xms13 xms14 xms15 xms16 )
set fast = ( $fast xmc1 xmc2 xmc3 xmc4 xmc5 xmc6 xmc7 xmc8 xmc9 xmc10 xmc11 xmc12 xmc13 xmc14 xmc15 xmc16 )
set slow = ( xmss xmsc )
set fast_steering = ( xmon )
set slow_steering = ( xmron )

* v0 of 16 ramps at the instant the plate switch opens, each from a fresh reset
set ramps = ( 6.5e-9 7.3e-9 8.1e-9 8.9e-9 9.7e-9 10.5e-9 11.3e-9 12.1e-9 12.9e-9 13.7e-9 14.5e-9 15.3e-9 16.1e-9 16.9e-9 17.7e-9 18.5e-9 )
set levels = ( )
set worst = 1
set weakest = none
set steering_worst = 1
set steering_weakest = none
set number = 0
alterparam rundown = 0
foreach ramp $ramps
  let next = $number + 1
  set number = "$&next"
  alterparam tramp = $ramp
  reset
  save v(ramp_on) v(xdut.v0) v(xdut.vref)
  foreach device $fast $fast_steering
    save @n.xdut.xcore.xramp.{$device}.nsg13_lv_pmos[vsat]
  end
  tran 0.1n $&tend 0 1n
  let mid = logic_level / 2
  let over = v(xdut.v0) - v(xdut.vref)
  meas tran width trig v(ramp_on) val=mid rise=1 targ v(ramp_on) val=mid fall=1
  meas tran held find over at=$&thold
  echo "ramp$number = $&width"
  echo "held$number = $&held"
  set levels = ( $levels $&held )
  foreach device $fast
    meas tran margin_{$device} min @n.xdut.xcore.xramp.{$device}.nsg13_lv_pmos[vsat] from=$&thit to=$&thold
    let margin = margin_{$device}
    if margin < $worst
      set worst = "$&margin"
      set weakest = $device
    end
  end
  foreach device $fast_steering
    meas tran margin_{$device} min @n.xdut.xcore.xramp.{$device}.nsg13_lv_pmos[vsat] from=$&thit to=$&thold
    let margin = margin_{$device}
    if margin < $steering_worst
      set steering_worst = "$&margin"
      set steering_weakest = $device
    end
  end
end

* one rundown from below the lowest level; each restore runs from a held level up to vref
alterparam rundown = 1
alterparam tramp = 19e-9
reset
save v(rd) v(clk_cmp) v(xdut.v0) v(xdut.vref)
foreach device $slow $slow_steering
  save @n.xdut.xcore.xsampler.{$device}.nsg13_lv_pmos[vsat]
end
tran 0.1n $&tend 0 1n
let over = v(xdut.v0) - v(xdut.vref)
let clock = v(clk_cmp)
wrdata rundown.txt over clock
let mid = logic_level / 2
meas tran start when v(rd)=mid rise=1
meas tran finish when over=0 rise=1 from=$&trd
echo "rundown_start = $&start"
echo "logic_level = $&logic_level"
foreach device $slow
  meas tran margin_{$device} min @n.xdut.xcore.xsampler.{$device}.nsg13_lv_pmos[vsat] from=$&trd to=$&finish
  let margin = margin_{$device}
  if margin < $worst
    set worst = "$&margin"
    set weakest = $device
  end
end
foreach device $slow_steering
  meas tran margin_{$device} min @n.xdut.xcore.xsampler.{$device}.nsg13_lv_pmos[vsat] from=$&trd to=$&finish
  let margin = margin_{$device}
  if margin < $steering_worst
    set steering_worst = "$&margin"
    set steering_weakest = $device
  end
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
