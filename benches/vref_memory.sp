whole-circuit conversion, range A, the shortest hit after a short one and after a full-scale one
.param range=0
.param ramp1=7.7637n ramp2=7.7637n ramp3=17.1387n ramp4=7.7637n
* The short hits sit at the centre of code 31 and the long one of code 127, the widest that keeps
* every hit 1.5 ns from an arm edge with an even count between them. The short hits come seven
* cycles after their re-arm, so both see the same vref recovery time.
.param edge1=29 edge2=139 edge3=253 edge4=459
.include benches/whole_circuit.inc
.param tend={tclock+edge4*tck+(64/(range+1)*ramp4/tck+40)*tck}
.csparam tend={tend} supply={vdd}
.csparam intended1={tclock+edge1*tck} intended2={tclock+edge2*tck} intended3={tclock+edge3*tck} intended4={tclock+edge4*tck}
.option method=gear reltol=1e-3

vhit hit_source 0 pwl(0 0
+ {tclock+edge1*tck-ramp1} 0 {tclock+edge1*tck-ramp1+tedge} {vdd_dig} {tclock+edge1*tck-ramp1+2n} {vdd_dig} {tclock+edge1*tck-ramp1+2n+tedge} 0
+ {tclock+edge2*tck-ramp2} 0 {tclock+edge2*tck-ramp2+tedge} {vdd_dig} {tclock+edge2*tck-ramp2+2n} {vdd_dig} {tclock+edge2*tck-ramp2+2n+tedge} 0
+ {tclock+edge3*tck-ramp3} 0 {tclock+edge3*tck-ramp3+tedge} {vdd_dig} {tclock+edge3*tck-ramp3+2n} {vdd_dig} {tclock+edge3*tck-ramp3+2n+tedge} 0
+ {tclock+edge4*tck-ramp4} 0 {tclock+edge4*tck-ramp4+tedge} {vdd_dig} {tclock+edge4*tck-ramp4+2n} {vdd_dig} {tclock+edge4*tck-ramp4+2n+tedge} 0
+ )

.control
set num_threads=1
* ngspice lowers trtol to 1 when XSPICE devices are present; its default of 7 takes 41% fewer
* iterations, and the offset that it leaves on every ramp cancels in the shift to about 0.03 LSB
* (0.16 LSB at ss_cold with trtol 1, 0.19 LSB with 7; Simulation time, Tolerance)
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(hit) v(xdut.ramp_on) v(stop_en) v(xdut.xgate.stop_clock) v(rd) v(clk_cmp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.v0) v(xdut.vref)
* at ff_hot a step of up to 1 ns stopped the first rundown with 'timestep too small'; 0.3 ns costs nothing at tt
tran 0.1n $&tend 0 0.3n
let mid = logic_level / 2

* hit 1
meas tran hit1 when v(hit)=mid rise=1
meas tran rise1 when v(xdut.ramp_on)=mid rise=1
meas tran fall1 when v(xdut.ramp_on)=mid fall=1
let before1 = fall1 - 3n
meas tran stop1 when v(clk)=mid rise=1 td=$&before1
meas tran rundown1 when v(rd)=mid rise=1
meas tran vref1 find v(xdut.vref) at=$&hit1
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
let width1 = fall1 - rise1
let time1 = done1 - hit1
let start1 = rise1 - hit1
let skew1 = (fall1 - stop1) - start1
let hold1 = enable1 - sampled1
let missed1 = abs(stop1 - intended1)
if (missed1 > 1n) | (start1 < 0) | (start1 > 2n)
  echo "vref_memory: ramp 1 did not start on its hit or stopped on another clk160 edge than the intended one"
  quit 1
end
echo "ramp1 = $&ramp1"
echo "width1 = $&width1"
echo "time1 = $&time1"

* hit 2
meas tran hit2 when v(hit)=mid rise=2
meas tran rise2 when v(xdut.ramp_on)=mid rise=2
meas tran fall2 when v(xdut.ramp_on)=mid fall=2
let before2 = fall2 - 3n
meas tran stop2 when v(clk)=mid rise=1 td=$&before2
meas tran rundown2 when v(rd)=mid rise=2
meas tran vref2 find v(xdut.vref) at=$&hit2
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
let width2 = fall2 - rise2
let time2 = done2 - hit2
let start2 = rise2 - hit2
let skew2 = (fall2 - stop2) - start2
let hold2 = enable2 - sampled2
let missed2 = abs(stop2 - intended2)
if (missed2 > 1n) | (start2 < 0) | (start2 > 2n)
  echo "vref_memory: ramp 2 did not start on its hit or stopped on another clk160 edge than the intended one"
  quit 1
end
echo "ramp2 = $&ramp2"
echo "width2 = $&width2"
echo "time2 = $&time2"

* hit 3
meas tran hit3 when v(hit)=mid rise=3
meas tran rise3 when v(xdut.ramp_on)=mid rise=3
meas tran fall3 when v(xdut.ramp_on)=mid fall=3
let before3 = fall3 - 3n
meas tran stop3 when v(clk)=mid rise=1 td=$&before3
meas tran rundown3 when v(rd)=mid rise=3
meas tran vref3 find v(xdut.vref) at=$&hit3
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
let width3 = fall3 - rise3
let time3 = done3 - hit3
let start3 = rise3 - hit3
let skew3 = (fall3 - stop3) - start3
let hold3 = enable3 - sampled3
let missed3 = abs(stop3 - intended3)
if (missed3 > 1n) | (start3 < 0) | (start3 > 2n)
  echo "vref_memory: ramp 3 did not start on its hit or stopped on another clk160 edge than the intended one"
  quit 1
end
echo "ramp3 = $&ramp3"
echo "width3 = $&width3"
echo "time3 = $&time3"

* hit 4
meas tran hit4 when v(hit)=mid rise=4
meas tran rise4 when v(xdut.ramp_on)=mid rise=4
meas tran fall4 when v(xdut.ramp_on)=mid fall=4
let before4 = fall4 - 3n
meas tran stop4 when v(clk)=mid rise=1 td=$&before4
meas tran rundown4 when v(rd)=mid rise=4
meas tran vref4 find v(xdut.vref) at=$&hit4
meas tran enable4 when v(stop_en)=mid rise=4
let ahead4 = enable4 - 3n
meas tran sampled4 when v(xdut.xgate.stop_clock)=mid rise=1 td=$&ahead4
meas tran done4 when v(valid)=mid rise=4
let read4 = done4 + 1n
meas tran valid4 find v(valid) at=$&read4
meas tran code4_0 find v(code0) at=$&read4
meas tran code4_1 find v(code1) at=$&read4
meas tran code4_2 find v(code2) at=$&read4
meas tran code4_3 find v(code3) at=$&read4
meas tran code4_4 find v(code4) at=$&read4
meas tran code4_5 find v(code5) at=$&read4
meas tran code4_6 find v(code6) at=$&read4
meas tran code4_7 find v(code7) at=$&read4
let ramp4 = stop4 - hit4
let width4 = fall4 - rise4
let time4 = done4 - hit4
let start4 = rise4 - hit4
let skew4 = (fall4 - stop4) - start4
let hold4 = enable4 - sampled4
let missed4 = abs(stop4 - intended4)
if (missed4 > 1n) | (start4 < 0) | (start4 > 2n)
  echo "vref_memory: ramp 4 did not start on its hit or stopped on another clk160 edge than the intended one"
  quit 1
end
echo "ramp4 = $&ramp4"
echo "width4 = $&width4"
echo "time4 = $&time4"

* ramp_on stays low after the last ramp, through the reset that clears the hit flop
let after_last = fall4 + 1n
meas tran ramp_after max v(xdut.ramp_on) from=$&after_last to=$&tend
if ramp_after > mid
  echo "vref_memory: ramp_on rose again after the last ramp"
  quit 1
end

* the stop flop's hold, the least of the four
let hold = hold1
if hold2 < hold
  let hold = hold2
end
if hold3 < hold
  let hold = hold3
end
if hold4 < hold
  let hold = hold4
end
let hold_ps = hold * 1e12
echo "hold_ps = $&hold_ps"

let over = v(xdut.v0) - v(xdut.vref)
let clock = v(clk_cmp)
wrdata rundown.txt over clock
echo "vdd_dig = $&logic_level"
echo "logic_level = $&logic_level"
.endc
.end
