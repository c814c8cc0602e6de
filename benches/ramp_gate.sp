ramp_gate: start delay, stop delay and their skew into the ramp source
.param tck=6.25n tedge=60p
.param tclear=10n thit=30.3n tsecond=36.1n tenable=40n tstop=45.75n tdrop=60n tend=70n
.csparam tend={tend} stop_edge={tstop} tdrop_time={tdrop} logic_level={vdd_dig}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}

* pins driven through kit buffers, as from the pads and the logic
vhit hit_source 0 pwl(0 0 {thit} 0 {thit+tedge} {vdd_dig} {thit+2n} {vdd_dig} {thit+2n+tedge} 0
+ {tsecond} 0 {tsecond+tedge} {vdd_dig} {tsecond+2n} {vdd_dig} {tsecond+2n+tedge} 0)
vclock clock_source 0 pulse(0 {vdd_dig} 2n {tedge} {tedge} {tck/2-tedge} {tck})
vclear clear_source 0 pwl(0 0 {tclear} 0 {tclear+tedge} {vdd_dig} {tdrop} {vdd_dig} {tdrop+tedge} 0)
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+tedge} {vdd_dig} {tdrop+tck} {vdd_dig} {tdrop+tck+tedge} 0)
xhit hit hit_source vdd_dig 0 sg13g2_buf_2
xclock clk160 clock_source vdd_dig 0 sg13g2_buf_2
xclear hit_clear_n clear_source vdd_dig 0 sg13g2_buf_2
xenable stop_en enable_source vdd_dig 0 sg13g2_buf_2

xdut vdd 0 hit clk160 hit_clear_n stop_en hit_q ramp_on ramp_gate

* ramp_on into the ramp source with its units off, whose input inverter is its only device load, and
* 24 fF of wire (10 fF between the leaves in bustac and 14 fF of the core's own track, extracted)
cw_ramp_on ramp_on 0 24f
vlevel vin 0 0.325
xload vdd 0 vdd vdd vdd ramp_on vin ramp_source

* hit_q into the logic's input buffer over 200 um of route
cw_hit_q hit_q 0 20f
xlogic hit_read hit_q vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
save v(hit) v(clk160) v(ramp_on) v(hit_q)
tran 10p $&tend 0 50p
let mid = logic_level / 2

let t_hit = -1
let t_on = -1
let t_off = -1
let t_stop = -1
let t_q = -1
meas tran t_hit when v(hit)=$&mid rise=1
meas tran t_on when v(ramp_on)=$&mid rise=1
meas tran t_off when v(ramp_on)=$&mid fall=1
meas tran t_q when v(hit_q)=$&mid rise=1
let before_stop = stop_edge - 1n
meas tran t_stop when v(clk160)=$&mid rise=1 td=$&before_stop

* the second detector edge falls inside the ramp and must leave it high
let low_during = 0
if (t_on > 0) & (t_off > t_on)
  let hold_from = t_on + 0.5n
  let hold_to = t_off - 0.5n
  meas tran ramp_least min v(ramp_on) from=$&hold_from to=$&hold_to
  if ramp_least < mid
    let low_during = 1
  end
end

* the clear of both flops, with the stop flop's clock high, must leave ramp_on low
let glitch_mv = -1
let clear_from = tdrop_time
meas tran ramp_after_clear max v(ramp_on) from=$&clear_from to=$&tend
let glitch_mv = ramp_after_clear * 1e3

let start_ps = (t_on - t_hit) * 1e12
let stop_ps = (t_off - t_stop) * 1e12
let skew_ps = stop_ps - start_ps
let hit_q_ps = (t_q - t_hit) * 1e12

* an edge that is missing or outside its cycle is an error, never a figure
if (t_hit < 0) | (t_on < t_hit) | (t_on > t_hit + 2n) | (t_stop < 0) | (t_off < t_stop) | (t_off > t_stop + 2n)
  echo "ramp_gate: start or stop edge missing or outside its cycle"
  quit 1
end
if (t_q < t_hit) | (low_during > 0) | (glitch_mv < 0) | (glitch_mv > 0.2 * logic_level * 1e3)
  echo "ramp_gate: hit_q missing, ramp_on dropped at the second edge or pulsed at the clear"
  quit 1
end

echo start_ps = $&start_ps
echo stop_ps = $&stop_ps
echo skew_ps = $&skew_ps
echo hit_q_ps = $&hit_q_ps
echo glitch_mv = $&glitch_mv
.endc
.end
