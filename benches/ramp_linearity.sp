sampled ramp linearity, range A
.param rangeq=0 gain=64 tramp=6.5n
.include benches/one_ramp.inc
.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* v0 of 16 ramps at the instant the plate switch opens, each from a fresh reset
set ramps = ( 6.5e-9 7.3e-9 8.1e-9 8.9e-9 9.7e-9 10.5e-9 11.3e-9 12.1e-9 12.9e-9 13.7e-9 14.5e-9 15.3e-9 16.1e-9 16.9e-9 17.7e-9 18.5e-9 )
set levels = ( )
set number = 0
alterparam rundown = 0
foreach ramp $ramps
  let next = $number + 1
  set number = "$&next"
  alterparam tramp = $ramp
  reset
  save v(ramp_on) v(xdut.v0) v(xdut.vref)
  tran 0.1n $&tend 0 1n
  let mid = logic_level / 2
  let over = v(xdut.v0) - v(xdut.vref)
  meas tran width trig v(ramp_on) val=mid rise=1 targ v(ramp_on) val=mid fall=1
  meas tran held find over at=$&thold
  echo "ramp$number = $&width"
  echo "held$number = $&held"
  set levels = ( $levels $&held )
end

* one rundown from below the lowest level; each restore runs from a held level up to vref
alterparam rundown = 1
alterparam tramp = 19e-9
reset
save v(rd) v(clk_cmp) v(xdut.v0) v(xdut.vref)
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
