sampled ramp linearity, range A
.param rangeq=0 gain=64 tramp=6.5n
.include benches/one_ramp.inc
.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 16 ramps, each from a fresh reset. The plate switch closes and I_S turns on together at rd, and the
* sampler's drivers settle 2 ns (tt) to 4 ns (ss_cold) later, when I_S has moved v0 by 0.8 LSB, so
* the held level is read on the ramp's own restore from 4 to 5.75 ns after rd, before the first
* comparator clock, and taken back along that line to rd, where the count starts. sampled is v0 at
* thold, where smp starts to fall, so held - sampled is the hold step.
set ramps = ( 6.5e-9 7.3e-9 8.1e-9 8.9e-9 9.7e-9 10.5e-9 11.3e-9 12.1e-9 12.9e-9 13.7e-9 14.5e-9 15.3e-9 16.1e-9 16.9e-9 17.7e-9 18.5e-9 )
set levels = ( )
set number = 0
alterparam rundown = 0
foreach ramp $ramps
  let next = $number + 1
  set number = "$&next"
  alterparam tramp = $ramp
  reset
  save v(ramp_on) v(rd) v(xdut.v0) v(xdut.vref)
  tran 0.1n $&tend 0 1n
  let mid = logic_level / 2
  let over = v(xdut.v0) - v(xdut.vref)
  meas tran width trig v(ramp_on) val=mid rise=1 targ v(ramp_on) val=mid fall=1
  meas tran sampled find over at=$&thold
  meas tran reference find v(xdut.vref) at=$&thold
  meas tran restore_start when v(rd)=mid rise=1
  let early = restore_start + 4n
  let late = restore_start + 5.75n
  meas tran early_level find over at=$&early
  meas tran late_level find over at=$&late
  let held = early_level - (late_level - early_level) * 4 / 1.75
  echo "ramp$number = $&width"
  echo "held$number = $&held"
  echo "sampled$number = $&sampled"
  set levels = ( $levels $&held )
end

* one rundown from below the lowest level; each restore runs from a held level up to vref, and the
* run stops 3 mV past vref, a few clock edges after the crossing
alterparam rundown = 1
alterparam tramp = 19e-9
let past = reference + 3m
set past = "$&past"
reset
save v(rd) v(clk_cmp) v(xdut.v0) v(xdut.vref)
stop when time > $&trd when v(xdut.v0) > $past
tran 0.1n $&tend 0 1n
let over = v(xdut.v0) - v(xdut.vref)
let clock = v(clk_cmp)
wrdata rundown.txt over clock
let mid = logic_level / 2
meas tran start when v(rd)=mid rise=1
echo "rundown_start = $&start"
echo "logic_level = $&logic_level"
.endc
.end
