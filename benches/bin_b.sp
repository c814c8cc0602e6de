bin width, range B
* the window is as long as range A's, so a range fault that doubles the restore still ends inside it
.param rangeq=1 gain=64 tramp=13e-9
.include benches/one_ramp.inc
* trapezoidal steps of up to 1 ns take a third fewer time points than gear with 0.3 ns, for the same
* bin width to 0.01% at tt (Simulation time, Options)
.option method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set ramps = ( 13e-9 37e-9 )

* Both ramps run with trapezoidal steps of up to 1 ns. If a ramp stops with 'timestep too small'
* (before both its decision and its stop time), both ramps run again with gear and steps of up to
* 0.3 ns, because the restore's offset differs between the two methods and only a bin width from one
* method is right; the log prints fallback = 1 then (Simulation time, Options).
set fallback = 0
set again = 1
foreach pass 1 2
  if $again = 1
    set again = 0
    set number = 0
    foreach ramp $ramps
      let next = $number + 1
      set number = "$&next"
      if $again = 0
        alterparam tramp = $ramp
        reset
        if $fallback = 0
          option method=trap
        else
          option method=gear
        end
        save v(ramp_on) v(rd) v(clk_cmp) v(cmp_read) v(xdut.v0) v(xdut.vref)
        let mid = logic_level / 2
        stop when time > $&trd when v(cmp_read) > $&mid
        if $fallback = 0
          tran 0.1n $&tend 0 1n
        else
          tran 0.1n $&tend 0 0.3n
        end
        let last = length(time) - 1
        let read = v(cmp_read)[last]
        let aborted = 0
        if time[last] < tend - 1n
          if read < mid
            let aborted = 1
          end
        end
        if aborted > 0
          if $fallback = 0
            set fallback = 1
            set again = 1
          end
        end
      end
      if $again = 0
        * the run goes on for 40 ns after the decision, so an early decision still leaves the crossing in
        * the record; ngspice reports the pause at the decision as too many iterations, and the record
        * is that of a full run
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
        set width$number = "$&width"
        set start$number = "$&start"
      end
    end
  end
end
echo "fallback = $fallback"
echo "ramp1 = $width1"
echo "rundown1 = $start1"
echo "ramp2 = $width2"
echo "rundown2 = $start2"
echo "logic_level = $&logic_level"
.endc
.end
