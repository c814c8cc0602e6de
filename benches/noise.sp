noise: rms single-shot time noise of one conversion, estimated from .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so every part
* below is a .noise run of one block held at the bias of the phase in which its noise is kept.
* jitter_ps is an estimate, and it leaves out quantisation.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/loop_loads.inc
.option method=gear reltol=1e-4 noinit

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vlow low_s 0 0
vhigh high_s 0 {vdd_dig}

* corner temperature for kT/C
btemp celsius 0 v=temper

* one mim unit, whose admittance gives c0 at this corner
* its source is also the input named by the output-noise runs, which never use it
vcap cap_top 0 dc 0 ac 1
xcap cap_top 0 cap_cmim w=14u l=14u m=1

* bias tree shared by every block, as in bustac
iref vdd iref 5u
xbrange range_q low_s vdd_dig 0 sg13g2_buf_2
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
xbramp ramp_on high_s vdd_dig 0 sg13g2_buf_2
xramp vdd 0 vbp vbp_hi vbpc ramp_on vin_ramp ramp_source
vsense_fast vin_ramp vin_hold 0
vhold_fast vin_hold 0 0.33
hfast fast 0 vsense_fast 1

* slow current into v0 held mid-restore, sampler in hold
xbsmp smp low_s vdd_dig 0 sg13g2_buf_2
xbrd rd high_s vdd_dig 0 sg13g2_buf_2
xsampler vdd 0 vbp vbpc smp rd v0_hold v0_slow sampler
vsense_slow v0_slow v0_hold 0
vhold_slow v0_hold 0 0.41
hslow slow 0 vsense_slow 1

* integrator after the ramp, c0 tracking through the sampler and the ramp source steered to its dump
* a 1 gh inductor and a series source hold vout at the held level at dc without adding noise. A
* 1 gohm resistor there left vout 130 mV low at ff_hot, because the off reset switches leak into it.
* iinject measures cf and stays at zero outside that run.
xbrst rst low_s vdd_dig 0 sg13g2_buf_2
xtac vdd 0 vbnc vbpl vbplc vref rst vin_tac vout_tac tac
xload vdd 0 vdd_dig vbp vbp_hi vbpc low_s high_s vin_tac vout_tac v0_tac tac_loads
ldc vout_tac dc_tac 1g
vshift dc_tac vin_tac 0
iinject 0 vin_tac dc 0 ac 0

* integrator in reset, cf charged between vin and vref, the sampler closed on vout by the core's track gate
xbrst_on rst_on high_s vdd_dig 0 sg13g2_buf_2
xtac_reset vdd 0 vbnc vbpl vbplc vref rst_on vin_reset vout_reset tac
xload_reset vdd 0 vdd_dig vbp vbp_hi vbpc low_s high_s vin_reset vout_reset v0_reset tac_loads

* comparator input stage in its integration phase
* the drains of the input pair are held a quarter volt below vdd, where they sit halfway
* through integration, because with clk high at dc the latch settles with the pair in triode
xbclk clk_high high_s vdd_dig 0 sg13g2_buf_2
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
xbclock clock clock_src vdd_dig 0 sg13g2_buf_2
vtilt inp_clocked vref 1m
xcmp_clocked vdd 0 clock inp_clocked vref out_clocked vbnp comparator
cout_clocked out_clocked 0 2f

.control
set num_threads=1
echo "note: schematic figures, each an estimate from .noise at fixed operating points"
set f_low = 50e3
set failed = 0
set jitter_ps = missing
save v(celsius) v(vin_tac) v(vout_tac) v(vref) i(vsense_fast) i(vsense_slow)

* The longest ramp of range A lasts 18.75 ns plus the hit delay, and 1.15 ns is taken at every
* corner: 0.57 ns from hit to hit_q in the ramp gate's testbench at ss_cold, the slowest corner,
* and 0.58 ns of logic path and setup into the arm flop at the flow's slow corner.
set arrival = 19.9e-9

* operating points, vin from the tracking integrator and vout mid-ramp
op
let vin_level = v(vin_tac)
let vref_level = v(vref)
let held_level = vref_level - 0.139
set vref_level = "$&vref_level"
let shift = held_level - v(vin_tac)
set vin_level = "$&vin_level"
set shift = "$&shift"
alter vhold_fast dc = $vin_level
alter vshift dc = $shift
op
let i_fast = i(vsense_fast)
set i_fast = "$&i_fast"

* cf as the model measures it, from a current into vin at 1 mhz, where the loop inductor is
* open and the integrator's gain still high, so the trim and the capacitance on vin are in it
set cf = 0
set c_unit = 0
set cf_phase = 0
save v(vout_tac) i(vcap)
alter iinject acmag = 1
ac lin 1 1meg 1meg
alter iinject acmag = 0
let omega = 2 * pi * real(frequency)
let cf = 1 / (omega * imag(v(vout_tac)))
let c_unit = abs(imag(i(vcap))) / omega
let cf_phase = cph(v(vout_tac)) * 180 / pi
set cf_phase = "$&cf_phase"
set cf = "$&cf"
set c_unit = "$&c_unit"
let slope = $i_fast / $cf
set slope = "$&slope"
if ($cf < 0.2e-12) | ($cf > 0.5e-12) | ($c_unit < 0.2e-12) | ($c_unit > 0.5e-12) | (abs($cf_phase - 90) > 5)
  echo "error: cf $cf F at $cf_phase deg or the unit $c_unit F is not a capacitance near one unit"
  set failed = 1
end

* full scale: vout held where the longest ramp ends, v0 in the middle of its restore
let swing = $slope * $arrival
let full_level = $vref_level - swing
let mid_level = $vref_level - swing / 2
let shift = full_level - $vin_level
set swing = "$&swing"
set full_level = "$&full_level"
set mid_level = "$&mid_level"
set shift = "$&shift"
alter vhold_slow dc = $mid_level
alter vshift dc = $shift
op
let kelvin = v(celsius) + 273.15
let i_fast = i(vsense_fast)
let i_slow = i(vsense_slow)
let vout_error_mv = (v(vout_tac) - $full_level) * 1e3
set kelvin = "$&kelvin"
set i_fast = "$&i_fast"
set i_slow = "$&i_slow"
let t_fast = $arrival
let t_slow = 64 * $arrival
set t_fast = "$&t_fast"
set t_slow = "$&t_slow"
let cf_ff = $cf * 1e15
let slope_mv_ns = $slope * 1e-6
echo "cf $&cf_ff fF, slope $&slope_mv_ns mV/ns, swing $swing V at full scale"
echo "vin $vin_level V, vout held at $full_level V and off by $&vout_error_mv mV, v0 mid-restore $mid_level V"
echo "i_fast $i_fast A, i_slow $i_slow A"
if ($i_fast < 3e-6) | ($i_slow < 0.2e-6) | (abs(vout_error_mv) > 5)
  set failed = 1
end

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

* integrator tracking, read across c0 where the bottom plate opens
* the sampler's switches add their own kT/C there, which ktc_ps counts, so it is taken out here
noise v(v0_tac, xload.xsampler.plate) vcap dec 20 $f_low 10g
set held_v = "$&onoise_total"
destroy all
let ktc_v = sqrt(1.380649e-23 * $kelvin / (4 * $c_unit))
let integrator_v = sqrt(max($held_v^2 - ktc_v^2, 0))
let integrator_ps = integrator_v / $slope * 1e12
let ktc_ps = ktc_v / $slope * 1e12
set integrator_ps = "$&integrator_ps"
set ktc_ps = "$&ktc_ps"
if $held_v < ktc_v
  echo "error: the noise held on c0 is below its kT/C"
  set failed = 1
end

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
let comparator_ps = $comparator_v / $slope * 1e12
set comparator_ps = "$&comparator_ps"

let comparator_uv = $comparator_v * 1e6
let vref_uv = $vref_v * 1e6
let held_uv = $held_v * 1e6
echo "held_uv = $&held_uv"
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
let arrival_ns = $arrival * 1e9
echo "arrival_ns = $&arrival_ns"
echo "jitter_ps = $jitter_ps"
.endc
.end
