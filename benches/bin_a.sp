bin width, range A
.param rangeq=0 gain=64 tramp=6.5e-9
.include benches/one_ramp.inc
.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set ramps = ( 6.5e-9 18.5e-9 )
set number = 0
foreach ramp $ramps
  let next = $number + 1
  set number = "$&next"
  alterparam tramp = $ramp
  reset
  save v(ramp_on) v(rd) v(clk_cmp) v(cmp_read) v(xdut.v0) v(xdut.vref)
  let mid = logic_level / 2
  stop when time > $&trd when v(cmp_read) > $&mid
  * a step of up to 1 ns stopped one ff_hot mismatch sample with 'timestep too small' at iref
  tran 0.1n $&tend 0 0.3n

  * the run goes on for 40 ns after the decision, so an early decision still leaves the crossing in the record;
  * ngspice reports the pause at the decision as too many iterations, and the record is that of a full run
  let decided = time[length(time) - 1]
  if decided < tend - 1n
    let until = decided + 40n
    delete all
    stop when time > $&until
    resume
  end
  delete all
  let over = v(xdut.v0) - v(xdut.vref)
  meas tran width trig v(ramp_on) val=mid rise=1 targ v(ramp_on) val=mid fall=1
  meas tran start when v(rd)=mid rise=1
  let clock = v(clk_cmp)
  wrdata rundown{$number}.txt over clock
  echo "ramp$number = $&width"
  echo "rundown$number = $&start"
end
echo "logic_level = $&logic_level"
.endc
.end
