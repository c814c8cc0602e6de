noise: rms single-shot time noise of one conversion, estimated from .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so every part
* below is a .noise run of one block held at the bias of the phase in which its noise is kept.
* jitter_ps is an estimate, and it leaves out quantisation.

.option method=gear reltol=1e-4 noinit

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* corner temperature for kT/C
btemp celsius 0 v=temper

* one mim unit, whose admittance gives cf at this corner
* its source is also the input named by the output-noise runs, which never use it
vcap cap_top 0 dc 0 ac 1
xcap cap_top 0 cap_cmim w=14u l=14u m=1

* bias tree shared by every block, as in bustac
iref vdd iref 5u
rrange range_q 0 1k
xbias vdd 0 iref range_q vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias
cw_vbp vbp 0 20f
cw_vbp_hi vbp_hi 0 10f
cw_vbpc vbpc 0 20f
cw_vbnc vbnc 0 5f
cw_vbpl vbpl 0 5f
cw_vbplc vbplc 0 5f
cw_vref vref 0 20f
cw_vbnp vbnp 0 10f

* fast current into vin held at the integrator input level
rramp vdd_dig ramp_on 1k
xramp vdd 0 vbp vbp_hi vbpc ramp_on vin_ramp ramp_source
vsense_fast vin_ramp vin_hold 0
vhold_fast vin_hold 0 0.33
hfast fast 0 vsense_fast 1

* slow current into v0 held mid-restore, sampler in hold
rsmp smp 0 1k
rrd vdd_dig rd 1k
xsampler vdd 0 vbp vbpc smp rd v0_hold v0_slow sampler
vsense_slow v0_slow v0_hold 0
vhold_slow v0_hold 0 0.41
hslow slow 0 vsense_slow 1

* integrator tracking with c0 on vout
* a 1 gh inductor and a series source hold vout mid-ramp at dc without adding noise. A 1 gohm
* resistor there left vout 130 mV low at ff_hot, because the off reset switches leak into it.
rrst rst 0 1k
xtac vdd 0 vbnc vbpl vbplc vref rst vin_tac vout_tac tac
xc0a vout_tac 0 cap_cmim w=14u l=14u m=1
xc0b vout_tac 0 cap_cmim w=14u l=14u m=1
xc0c vout_tac 0 cap_cmim w=14u l=14u m=1
xc0d vout_tac 0 cap_cmim w=14u l=14u m=1
cw_vin vin_tac 0 4f
cw_vout vout_tac 0 12f
ldc vout_tac dc_tac 1g
vshift dc_tac vin_tac 0

* integrator in reset, cf charged between vin and vref
rrst_on vdd_dig rst_on 1k
xtac_reset vdd 0 vbnc vbpl vbplc vref rst_on vin_reset vout_reset tac
cw_vin_reset vin_reset 0 4f
cw_vout_reset vout_reset 0 12f

* comparator input stage in its integration phase
* the drains of the input pair are held a quarter volt below vdd, where they sit halfway
* through integration, because with clk high at dc the latch settles with the pair in triode
rclk vdd_dig clk_high 1k
vdiff inp vref 0 ac 1
xcmp vdd 0 clk_high inp vref out vbnp comparator
cout out 0 2f
vdrain drain 0 {vdd - 0.25}
vsense_p drain xcmp.xp 0
vsense_n drain xcmp.xn 0
hsense_p sense_p 0 vsense_p 1
hsense_n pair sense_p vsense_n -1

* clocked copy for the integration time
vclk clock_src 0 pwl(0 0 2n 0 2.05n {vdd_dig} 5n {vdd_dig} 5.05n 0)
rclock clock_src clock 1k
vtilt inp_clocked vref 1m
xcmp_clocked vdd 0 clock inp_clocked vref out_clocked vbnp comparator
cout_clocked out_clocked 0 2f


.control
set num_threads=1
echo "note: schematic figures, each an estimate from .noise at fixed operating points"
set t_fast = 12.5e-9
set t_slow = 800e-9
set f_low = 50e3
set failed = 0
set jitter_ps = missing
save v(celsius) v(vin_tac) v(vout_tac) v(vref) i(vsense_fast) i(vsense_slow)

* operating points, vin from the tracking integrator and vout mid-ramp
op
let vin_level = v(vin_tac)
let v0_level = v(vref) - 0.139
let shift = v0_level - v(vin_tac)
set vin_level = "$&vin_level"
set v0_level = "$&v0_level"
set shift = "$&shift"
alter vhold_fast dc = $vin_level
alter vhold_slow dc = $v0_level
alter vshift dc = $shift
op
let kelvin = v(celsius) + 273.15
let i_fast = i(vsense_fast)
let i_slow = i(vsense_slow)
let vout_error_mv = (v(vout_tac) - $v0_level) * 1e3
set kelvin = "$&kelvin"
set i_fast = "$&i_fast"
set i_slow = "$&i_slow"
echo "vin $vin_level V, v0 $v0_level V, vout off mid-ramp by $&vout_error_mv mV"
echo "i_fast $i_fast A, i_slow $i_slow A"
if ($i_fast < 3e-6) | ($i_slow < 0.2e-6) | (abs(vout_error_mv) > 5)
  set failed = 1
end

* cf from one unit at 1 mhz
save i(vcap)
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vcap))) / (2 * pi * 1e6)
set c_unit = "$&c_unit"
echo "c_unit $c_unit F"

* integration time of the comparator input stage
* integration is taken to end once the latch nmos conducts, where lp and ln have fallen 50 mV
save v(xcmp_clocked.clki) v(xcmp_clocked.lp) v(xcmp_clocked.ln)
tran 5p 4.5n
let supply = v(xcmp_clocked.lp)[0]
let half = supply / 2
let edge = supply - 0.05
let common = (v(xcmp_clocked.lp) + v(xcmp_clocked.ln)) / 2
let t_clock = -1
let t_latch = -1
meas tran t_clock when v(xcmp_clocked.clki)=half rise=1
meas tran t_latch when common=edge fall=1 td=2n
let t_int = t_latch - t_clock
if (t_clock < 1n) | (t_int <= 0)
  let t_int = 1
  set failed = 1
end
let nbw = 1 / (4 * t_int)
let t_int_ps = t_int * 1e12
set nbw = "$&nbw"
echo "t_int $&t_int_ps ps, noise bandwidth $nbw Hz"

* each noise result is read and its plots destroyed, so a run that fails leaves no stale value
delete all
destroy all

* fast source, spot density at 1/(2 t_fast), where the ramp window has its noise bandwidth
let f_fast = 1 / (2 * $t_fast)
let f_next = 1.001 * f_fast
set f_fast = "$&f_fast"
set f_next = "$&f_next"
noise v(fast) vcap lin 2 $f_fast $f_next
setplot previous
let density = onoise_spectrum[0]
set fast_density = "$&density"
destroy all
let fast_ps = sqrt($fast_density^2 * $t_fast / 2) / $i_fast * 1e12
set fast_ps = "$&fast_ps"

* slow source, likewise over the restore
let f_slow = 1 / (2 * $t_slow)
let f_next = 1.001 * f_slow
set f_slow = "$&f_slow"
set f_next = "$&f_next"
noise v(slow) vcap lin 2 $f_slow $f_next
setplot previous
let density = onoise_spectrum[0]
set slow_density = "$&density"
destroy all
let slow_ps = sqrt($slow_density^2 * $t_slow / 2) / $i_slow / 64 * 1e12
set slow_ps = "$&slow_ps"

* noise slower than the refresh interval (516 cycles, 3.2 us) is stored on cf at reset and
* cancels at the decision, so the bands below start at f_low
let slope = $i_fast / $c_unit
set slope = "$&slope"

* integrator tracking
noise v(vout_tac) vcap dec 20 $f_low 10g
set integrator_v = "$&onoise_total"
destroy all
let integrator_ps = $integrator_v / $slope * 1e12
set integrator_ps = "$&integrator_ps"

* charge left on cf when the reset opens, vref included
noise v(vin_reset, xtac_reset.plate) vcap dec 20 $f_low 10g
set reset_v = "$&onoise_total"
destroy all
let reset_ps = $reset_v / $slope * 1e12
set reset_ps = "$&reset_ps"

* vref against v0 at the decision
noise v(vref) vcap dec 20 $f_low 10g
set vref_v = "$&onoise_total"
destroy all
let vref_ps = $vref_v / $slope * 1e12
set vref_ps = "$&vref_ps"

* comparator, input referred over its noise bandwidth
* the preamplifier rolls off near 70 MHz, so the pair's output noise is integrated and divided by
* the low-frequency gain from inp instead of integrating the input-referred density
noise v(pair) vdiff dec 20 $f_low $nbw
set pair_v = "$&onoise_total"
destroy all
ac lin 1 1k 1k
let pair_gain = abs(v(pair))
let comparator_v = $pair_v / pair_gain
set comparator_v = "$&comparator_v"
destroy all
let comparator_ps = $comparator_v * 4 * $c_unit / $i_slow / 64 * 1e12
set comparator_ps = "$&comparator_ps"

* kT/C on c0, computed
let ktc_ps = sqrt(1.380649e-23 * $kelvin / (4 * $c_unit)) / $slope * 1e12
set ktc_ps = "$&ktc_ps"

let comparator_uv = $comparator_v * 1e6
let vref_uv = $vref_v * 1e6
echo "comparator_uv = $&comparator_uv"
echo "vref_uv = $&vref_uv"
echo "fast_ps = $fast_ps"
echo "slow_ps = $slow_ps"
echo "integrator_ps = $integrator_ps"
echo "comparator_ps = $comparator_ps"
echo "ktc_ps = $ktc_ps"
echo "reset_ps = $reset_ps"
echo "vref_ps = $vref_ps"
if $failed = 0
  let jitter_ps = sqrt($fast_ps^2 + $slow_ps^2 + $integrator_ps^2 + $comparator_ps^2 + $ktc_ps^2 + $reset_ps^2 + $vref_ps^2)
  set jitter_ps = "$&jitter_ps"
else
  echo "operating point or integration time out of range"
end
echo "jitter_ps = $jitter_ps"
.endc
.end
