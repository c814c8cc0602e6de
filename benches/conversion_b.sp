whole-circuit conversion, range B, hits near both ends
.param range=1
.param ramp1=12.7930n ramp2=37.2070n
.param edge1=32 edge2=152
.include benches/whole_circuit.inc
.param tend={tclock+edge2*tck+(64/(range+1)*ramp2/tck+40)*tck}
.csparam tend={tend} supply={vdd}
.option method=gear reltol=1e-3

vhit hit_source 0 pwl(0 0
+ {tclock+edge1*tck-ramp1} 0 {tclock+edge1*tck-ramp1+tedge} {vdd_dig} {tclock+edge1*tck-ramp1+2n} {vdd_dig} {tclock+edge1*tck-ramp1+2n+tedge} 0
+ {tclock+edge2*tck-ramp2} 0 {tclock+edge2*tck-ramp2+tedge} {vdd_dig} {tclock+edge2*tck-ramp2+2n} {vdd_dig} {tclock+edge2*tck-ramp2+2n+tedge} 0
+ )

.control
set num_threads=1
* ngspice lowers trtol to 1 when XSPICE devices are present; its default of 7 takes 41% fewer
* iterations and leaves the codes about 0.8 LSB high, which moves the conversion time by 5 ns
* (Simulation time, Tolerance)
set xtrtol=7
save v(clk) v(hit) v(ramp_on) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdd)
* at ff_hot a step of up to 1 ns stopped the first rundown with 'timestep too small'; 0.3 ns costs nothing at tt
tran 0.1n $&tend 0 0.3n
let mid = logic_level / 2

* hit 1
meas tran hit1 when v(hit)=mid rise=1
meas tran fall1 when v(ramp_on)=mid fall=1
let before1 = fall1 - 3n
meas tran stop1 when v(clk)=mid rise=1 td=$&before1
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
echo "ramp1 = $&ramp1"
echo "time1 = $&time1"

* hit 2
meas tran hit2 when v(hit)=mid rise=2
meas tran fall2 when v(ramp_on)=mid fall=2
let before2 = fall2 - 3n
meas tran stop2 when v(clk)=mid rise=1 td=$&before2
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
echo "ramp2 = $&ramp2"
echo "time2 = $&time2"

* supply over the last, longest conversion
meas tran charge integ i(vdd) from=$&hit2 to=$&done2
let supply_charge = -charge
let window = done2 - hit2
echo "supply_charge = $&supply_charge"
echo "power_window = $&window"
echo "vdd = $&supply"
echo "vdd_dig = $&logic_level"
.endc
.end
