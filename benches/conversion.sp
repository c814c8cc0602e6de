whole-circuit conversion, range A, three hits
.param range=0
* hits at bin centres of codes 31, 80 and 140; the first two sit at least 1.5 ns from an arm edge, and
* the full-scale hit 0.34 ns after one, which its hit_q can only miss, so the codes span 109 bins
.param ramp1=7.7637n ramp2=12.5488n ramp3=18.4082n
.param edge1=29 edge2=151 edge3=321
.include benches/whole_circuit.inc
.param tend={tclock+edge3*tck+(64/(range+1)*ramp3/tck+40)*tck}
* a second detector edge 4 ns after the arm edge of hit 2, inside its ramp
.param second={tclock+edge2*tck-tck+4n}
.csparam tend={tend} supply={vdd}
.csparam intended1={tclock+edge1*tck} intended2={tclock+edge2*tck} intended3={tclock+edge3*tck}
.csparam counting1={tclock+(edge1+7)*tck} counting2={tclock+(edge2+7)*tck} counting3={tclock+(edge3+7)*tck}
.option method=gear reltol=1e-3

vhit hit_source 0 pwl(0 0
+ {tclock+edge1*tck-ramp1} 0 {tclock+edge1*tck-ramp1+tedge} {vdd_dig} {tclock+edge1*tck-ramp1+2n} {vdd_dig} {tclock+edge1*tck-ramp1+2n+tedge} 0
+ {tclock+edge2*tck-ramp2} 0 {tclock+edge2*tck-ramp2+tedge} {vdd_dig} {tclock+edge2*tck-ramp2+2n} {vdd_dig} {tclock+edge2*tck-ramp2+2n+tedge} 0
+ {second} 0 {second+tedge} {vdd_dig} {second+1n} {vdd_dig} {second+1n+tedge} 0
+ {tclock+edge3*tck-ramp3} 0 {tclock+edge3*tck-ramp3+tedge} {vdd_dig} {tclock+edge3*tck-ramp3+2n} {vdd_dig} {tclock+edge3*tck-ramp3+2n+tedge} 0
+ )

.control
set num_threads=1
* The codes are absolute, and a truncation tolerance above 2 leaves every ramp about 1 mV (0.8 LSB)
* high at the default tolerance of 7 (Simulation time, Tolerance). ngspice sets 1 with XSPICE devices.
set xtrtol=2
save v(clk) v(hit) v(xdut.ramp_on) v(stop_en) v(xdut.xgate.stop_clock) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd) v(cmp_read)
let mid = logic_level / 2

* Each count, from two clk_cmp cycles after rd to the decision, runs at the default tolerance of 7.
* The held level is formed by the reset, the idle, the ramp and the hold, which keep 2, and the
* restore's slope does not move with the tolerance (Simulation time, Windowed tolerance). ngspice
* warns that each decision stop starts in the past, and the stop still waits for cmp_read.
stop when time > $&counting1
* at ff_hot a step of up to 1 ns stopped the first rundown with 'timestep too small'; 0.3 ns costs nothing at tt
tran 0.1n $&tend 0 0.3n
set xtrtol=7
delete all
stop when time > $&counting1 when v(cmp_read) > $&mid
resume
set xtrtol=2
delete all
stop when time > $&counting2
resume
set xtrtol=7
delete all
stop when time > $&counting2 when v(cmp_read) > $&mid
resume
set xtrtol=2
delete all
stop when time > $&counting3
resume
set xtrtol=7
delete all
stop when time > $&counting3 when v(cmp_read) > $&mid
resume
set xtrtol=2
delete all
resume

* hit 1
meas tran hit1 when v(hit)=mid rise=1
meas tran rise1 when v(xdut.ramp_on)=mid rise=1
meas tran fall1 when v(xdut.ramp_on)=mid fall=1
let before1 = fall1 - 3n
meas tran stop1 when v(clk)=mid rise=1 td=$&before1
meas tran enable1 when v(stop_en)=mid rise=1
let ahead1 = enable1 - 3n
meas tran sampled1 when v(xdut.xgate.stop_clock)=mid rise=1 td=$&ahead1
meas tran done1 when v(valid)=mid rise=1
let read1 = done1 + 1n
meas tran valid1 find v(valid) at=$&read1
meas tran code1_0 find v(code0) at=$&read1
meas tran code1_1 find v(code1) at=$&read1
meas tran code1_2 find v(code2) at=$&read1
meas tran code1_3 find v(code3) at=$&read1
meas tran code1_4 find v(code4) at=$&read1
meas tran code1_5 find v(code5) at=$&read1
meas tran code1_6 find v(code6) at=$&read1
meas tran code1_7 find v(code7) at=$&read1
let ramp1 = stop1 - hit1
let time1 = done1 - hit1
let start1 = rise1 - hit1
let skew1 = (fall1 - stop1) - start1
let hold1 = enable1 - sampled1
let missed1 = abs(stop1 - intended1)
if (missed1 > 1n) | (start1 < 0) | (start1 > 2n)
  echo "conversion: ramp 1 did not start on its hit or stopped on another clk160 edge than the intended one"
  quit 1
end
echo "ramp1 = $&ramp1"
echo "time1 = $&time1"

* hit 2
meas tran hit2 when v(hit)=mid rise=2
meas tran rise2 when v(xdut.ramp_on)=mid rise=2
meas tran fall2 when v(xdut.ramp_on)=mid fall=2
let before2 = fall2 - 3n
meas tran stop2 when v(clk)=mid rise=1 td=$&before2
meas tran enable2 when v(stop_en)=mid rise=2
let ahead2 = enable2 - 3n
meas tran sampled2 when v(xdut.xgate.stop_clock)=mid rise=1 td=$&ahead2
meas tran done2 when v(valid)=mid rise=2
let read2 = done2 + 1n
meas tran valid2 find v(valid) at=$&read2
meas tran code2_0 find v(code0) at=$&read2
meas tran code2_1 find v(code1) at=$&read2
meas tran code2_2 find v(code2) at=$&read2
meas tran code2_3 find v(code3) at=$&read2
meas tran code2_4 find v(code4) at=$&read2
meas tran code2_5 find v(code5) at=$&read2
meas tran code2_6 find v(code6) at=$&read2
meas tran code2_7 find v(code7) at=$&read2
let ramp2 = stop2 - hit2
let time2 = done2 - hit2
let start2 = rise2 - hit2
let skew2 = (fall2 - stop2) - start2
let hold2 = enable2 - sampled2
let missed2 = abs(stop2 - intended2)
if (missed2 > 1n) | (start2 < 0) | (start2 > 2n)
  echo "conversion: ramp 2 did not start on its hit or stopped on another clk160 edge than the intended one"
  quit 1
end
echo "ramp2 = $&ramp2"
echo "time2 = $&time2"

* hit 3
meas tran hit3 when v(hit)=mid rise=4
meas tran rise3 when v(xdut.ramp_on)=mid rise=3
meas tran fall3 when v(xdut.ramp_on)=mid fall=3
let before3 = fall3 - 3n
meas tran stop3 when v(clk)=mid rise=1 td=$&before3
meas tran enable3 when v(stop_en)=mid rise=3
let ahead3 = enable3 - 3n
meas tran sampled3 when v(xdut.xgate.stop_clock)=mid rise=1 td=$&ahead3
meas tran done3 when v(valid)=mid rise=3
let read3 = done3 + 1n
meas tran valid3 find v(valid) at=$&read3
meas tran code3_0 find v(code0) at=$&read3
meas tran code3_1 find v(code1) at=$&read3
meas tran code3_2 find v(code2) at=$&read3
meas tran code3_3 find v(code3) at=$&read3
meas tran code3_4 find v(code4) at=$&read3
meas tran code3_5 find v(code5) at=$&read3
meas tran code3_6 find v(code6) at=$&read3
meas tran code3_7 find v(code7) at=$&read3
let ramp3 = stop3 - hit3
let time3 = done3 - hit3
let start3 = rise3 - hit3
let skew3 = (fall3 - stop3) - start3
let hold3 = enable3 - sampled3
let missed3 = abs(stop3 - intended3)
if (missed3 > 1n) | (start3 < 0) | (start3 > 2n)
  echo "conversion: ramp 3 did not start on its hit or stopped on another clk160 edge than the intended one"
  quit 1
end
echo "ramp3 = $&ramp3"
echo "time3 = $&time3"

* the second detector edge must leave ramp 2 running
let held_from = rise2 + 0.5n
let held_to = fall2 - 0.5n
meas tran ramp2_least min v(xdut.ramp_on) from=$&held_from to=$&held_to
if ramp2_least < mid
  echo "conversion: ramp 2 dropped at the second detector edge"
  quit 1
end

* ramp_on stays low after the last ramp, through the reset that clears the hit flop
let after_last = fall3 + 1n
meas tran ramp_after max v(xdut.ramp_on) from=$&after_last to=$&tend
if ramp_after > mid
  echo "conversion: ramp_on rose again after the last ramp"
  quit 1
end

* start-to-stop skew from the pins to ramp_on, the largest of the three, and the stop flop's hold
let skew = skew1
if abs(skew2) > abs(skew)
  let skew = skew2
end
if abs(skew3) > abs(skew)
  let skew = skew3
end
let hold = hold1
if hold2 < hold
  let hold = hold2
end
if hold3 < hold
  let hold = hold3
end
let skew_ps = skew * 1e12
let hold_ps = hold * 1e12
echo "skew_ps = $&skew_ps"
echo "hold_ps = $&hold_ps"

* supply over the last, longest conversion
meas tran charge integ i(vdd) from=$&hit3 to=$&done3
let supply_charge = -charge
let window = done3 - hit3
echo "supply_charge = $&supply_charge"
echo "power_window = $&window"
echo "vdd = $&supply"
echo "vdd_dig = $&logic_level"
.endc
.end
