saturation margins of the sources, cascodes, steering devices and integrator, range A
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
set integrator = ( xmin.nsg13_lv_nmos xmcn.nsg13_lv_nmos xmlp.nsg13_lv_pmos xmcp.nsg13_lv_pmos )
* the boost amplifier is printed apart and judged by boost_loop, because its output pair's room is
* one pair Vsg less one cascode Vgs and does not follow the bias lines
set boost = ( xmbn1.nsg13_lv_pmos xmbn2.nsg13_lv_pmos xmbn5.nsg13_lv_pmos )
set boost = ( $boost xmbn3.nsg13_lv_nmos xmbn4.nsg13_lv_nmos )
set worst = 1
set weakest = none
set steering_worst = 1
set steering_weakest = none
set integrator_worst = 1
set integrator_weakest = none
set boost_worst = 1
set boost_weakest = none

* fast units over the shortest and the longest ramp, then the slow unit over a whole rundown from
* below the lowest held level; the integrator in every run from the hit to the end
set number = 0
foreach ramp 6.5e-9 18.5e-9 19e-9
  let next = $number + 1
  set number = "$&next"
  alterparam tramp = $ramp
  alterparam rundown = 0
  if $number = 3
    alterparam rundown = 1
  end
  reset
  foreach device $integrator $boost
    save @n.xdut.xcore.xtac.{$device}[vsat]
  end

  if $number < 3
    save v(ramp_on)
    foreach device $fast xmon
      save @n.xdut.xcore.xramp.{$device}.nsg13_lv_pmos[vsat]
    end
    tran 0.1n $&tend 0 1n
    foreach device $fast
      let margin = vector(1)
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
    let margin = vector(1)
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
  else
    save v(rd) v(cmp_read) v(xdut.v0) v(xdut.vref)
    foreach device $slow xmron
      save @n.xdut.xcore.xsampler.{$device}.nsg13_lv_pmos[vsat]
    end
    * the rundown ends at the comparator's decision, one clock after v0 crosses vref
    let mid = logic_level / 2
    stop when time > $&trd when v(cmp_read) > $&mid
    * at ff_hot a step of up to 1 ns stopped the rundown with 'timestep too small' at clk_cmp
    tran 0.1n $&tend 0 0.3n
    let over = v(xdut.v0) - v(xdut.vref)
    meas tran finish when over=0 rise=1 from=$&trd
    foreach device $slow
      let margin = vector(1)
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
    let margin = vector(1)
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
  end

  * integrator from the hit through the hold and rundown; the window is a mask rather than a meas,
  * and margin and least are preset, so that a device or expression that fails stops the run
  let outside = time lt $&thit
  if mean(outside) > 0.9
    echo "error: no time points after the hit"
    quit 1
  end
  set index = 0
  foreach device $integrator $boost
    let next = $index + 1
    set index = "$&next"
    let margin = vector(1)
    let margin = @n.xdut.xcore.xtac.{$device}[vsat]
    if length(margin) < 10
      echo "error: no operating point of xtac.$device"
      quit 1
    end
    let least = -1e3
    let least = vecmin(margin + 10 * outside)
    if least < -100
      echo "error: no margin of xtac.$device"
      quit 1
    end
    if $index <= $#integrator
      if least < $integrator_worst
        set integrator_worst = "$&least"
        set integrator_weakest = $device
      end
    else
      if least < $boost_worst
        set boost_worst = "$&least"
        set boost_weakest = $device
      end
    end
  end
end

* sources and cascodes must stay saturated, the steering devices below them may enter triode
let headroom = 1000 * $worst
let steering_margin = 1000 * $steering_worst
let integrator_headroom = 1000 * $integrator_worst
let boost_margin = 1000 * $boost_worst
echo "headroom_mv = $&headroom"
echo "least margin in $weakest"
echo "steering_margin_mv = $&steering_margin"
echo "least steering margin in $steering_weakest"
echo "integrator_headroom_mv = $&integrator_headroom"
echo "least integrator margin in $integrator_weakest"
echo "boost_margin_mv = $&boost_margin"
echo "least boost margin in $boost_weakest"
.endc
.end
