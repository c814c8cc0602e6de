the same short ramp after the operating point, after a long idle and after a full-scale conversion
.include build/core/bustac_block.spice

* node shunt as in bin_a, which stopped with 'timestep too small' at iref without it
.option rshunt=1e12
.option method=gear reltol=1e-3

* The logic's sequence on the clk160 grid: smp falls at c4, rd rises at c5, clk_cmp runs from c6 to the
* decision, the reset lasts 16 cycles and re-arms with smp high, and the idle refresh is a reset of 16
* cycles that starts 496 cycles after a re-arm. Each decision comes margin cycles after the one of the
* ideal code, so the rundown always holds the crossing; C0 tracks through the reset.
.param tck=6.25n tclock=2n tedge=100p tflop=130p tgate=50p margin=12
.param short=6.7871n full=19.2n code_short=21 code_full=148
.param dec_short={code_short+56+margin} dec_full={code_full+56+margin}

* edges in clk160 cycles: the short ramp after the operating point, after a refresh and the longest idle
* that follows it before busy rises, then a full-scale ramp and the short one after it. The last one
* runs only until its held level has been read on its own restore.
.param arm0=22
.param stop1=29 dec1={stop1+dec_short} arm1={dec1+16}
.param refresh={arm1+496}
.param stop2={refresh+16+480} dec2={stop2+dec_short} arm2={dec2+16}
.param stop3={arm2+7} dec3={stop3+dec_full} arm3={dec3+16}
.param stop4={arm3+7}
.param tend={tclock+(stop4+5)*tck+tflop+8n}
.csparam tend={tend} logic_level={vdd_dig}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
iref vdd iref 5u

vrst rst_s 0 pwl(0 {vdd_dig}
+ {tclock+arm0*tck+tflop} {vdd_dig} {tclock+arm0*tck+tflop+tedge} 0
+ {tclock+dec1*tck+tflop} 0 {tclock+dec1*tck+tflop+tedge} {vdd_dig} {tclock+arm1*tck+tflop} {vdd_dig} {tclock+arm1*tck+tflop+tedge} 0
+ {tclock+refresh*tck+tflop} 0 {tclock+refresh*tck+tflop+tedge} {vdd_dig} {tclock+(refresh+16)*tck+tflop} {vdd_dig} {tclock+(refresh+16)*tck+tflop+tedge} 0
+ {tclock+dec2*tck+tflop} 0 {tclock+dec2*tck+tflop+tedge} {vdd_dig} {tclock+arm2*tck+tflop} {vdd_dig} {tclock+arm2*tck+tflop+tedge} 0
+ {tclock+dec3*tck+tflop} 0 {tclock+dec3*tck+tflop+tedge} {vdd_dig} {tclock+arm3*tck+tflop} {vdd_dig} {tclock+arm3*tck+tflop+tedge} 0
+ )

* smp is high from the operating point through the first reset, as the logic holds it while rst_n is low
vsmp smp_s 0 pwl(0 {vdd_dig}
+ {tclock+(stop1+4)*tck+tflop} {vdd_dig} {tclock+(stop1+4)*tck+tflop+tedge} 0 {tclock+arm1*tck+tflop} 0 {tclock+arm1*tck+tflop+tedge} {vdd_dig}
+ {tclock+refresh*tck+tflop} {vdd_dig} {tclock+refresh*tck+tflop+tedge} 0 {tclock+(refresh+16)*tck+tflop} 0 {tclock+(refresh+16)*tck+tflop+tedge} {vdd_dig}
+ {tclock+(stop2+4)*tck+tflop} {vdd_dig} {tclock+(stop2+4)*tck+tflop+tedge} 0 {tclock+arm2*tck+tflop} 0 {tclock+arm2*tck+tflop+tedge} {vdd_dig}
+ {tclock+(stop3+4)*tck+tflop} {vdd_dig} {tclock+(stop3+4)*tck+tflop+tedge} 0 {tclock+arm3*tck+tflop} 0 {tclock+arm3*tck+tflop+tedge} {vdd_dig}
+ {tclock+(stop4+4)*tck+tflop} {vdd_dig} {tclock+(stop4+4)*tck+tflop+tedge} 0
+ )

vrd rd_s 0 pwl(0 0
+ {tclock+(stop1+5)*tck+tflop} 0 {tclock+(stop1+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec1*tck+tflop} {vdd_dig} {tclock+dec1*tck+tflop+tedge} 0
+ {tclock+(stop2+5)*tck+tflop} 0 {tclock+(stop2+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec2*tck+tflop} {vdd_dig} {tclock+dec2*tck+tflop+tedge} 0
+ {tclock+(stop3+5)*tck+tflop} 0 {tclock+(stop3+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec3*tck+tflop} {vdd_dig} {tclock+dec3*tck+tflop+tedge} 0
+ {tclock+(stop4+5)*tck+tflop} 0 {tclock+(stop4+5)*tck+tflop+tedge} {vdd_dig}
+ )

* ramp_on ends on the stop edge, as the stop flop ends it
vramp ramp_s 0 pwl(0 0
+ {tclock+stop1*tck-short} 0 {tclock+stop1*tck-short+tedge} {vdd_dig} {tclock+stop1*tck} {vdd_dig} {tclock+stop1*tck+tedge} 0
+ {tclock+stop2*tck-short} 0 {tclock+stop2*tck-short+tedge} {vdd_dig} {tclock+stop2*tck} {vdd_dig} {tclock+stop2*tck+tedge} 0
+ {tclock+stop3*tck-full} 0 {tclock+stop3*tck-full+tedge} {vdd_dig} {tclock+stop3*tck} {vdd_dig} {tclock+stop3*tck+tedge} 0
+ {tclock+stop4*tck-short} 0 {tclock+stop4*tck-short+tedge} {vdd_dig} {tclock+stop4*tck} {vdd_dig} {tclock+stop4*tck+tedge} 0
+ )

* the gated comparator clock, one burst a rundown from sources in series, each at 0 outside its burst
vclk1 clk_s1 0 pulse(0 {vdd_dig} {tclock+(stop1+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec1-stop1-5})
vclk2 clk_s2 clk_s1 pulse(0 {vdd_dig} {tclock+(stop2+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec2-stop2-5})
vclk3 clk_s clk_s2 pulse(0 {vdd_dig} {tclock+(stop3+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec3-stop3-5})
vrange range_s 0 0

xbrst rst rst_s vdd_dig 0 sg13g2_buf_2
xbsmp smp smp_s vdd_dig 0 sg13g2_buf_2
xbramp ramp_on ramp_s vdd_dig 0 sg13g2_buf_2
xbrd rd rd_s vdd_dig 0 sg13g2_buf_2
xbrange range_q range_s vdd_dig 0 sg13g2_buf_2
xbclk clk_cmp clk_s vdd_dig 0 sg13g2_buf_2

xdut vdd 0 iref range_q ramp_on rst smp rd clk_cmp cmp_out bustac_block
xread cmp_read cmp_out vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp_on) v(rd) v(clk_cmp) v(xdut.v0) v(xdut.vref) v(xdut.vout)
tran 0.1n $&tend 0 0.3n
let mid = logic_level / 2
let over = v(xdut.v0) - v(xdut.vref)

* each conversion: ramp width, rundown start and the start level before the hit, and the held level
* read on its own restore 4 to 5.75 ns after rd and taken back to rd, as in ramp_linearity
let index = 1
while index <= 4
  meas tran width trig v(ramp_on) val=mid rise=$&index targ v(ramp_on) val=mid fall=$&index
  meas tran start when v(rd)=mid rise=$&index
  meas tran hit when v(ramp_on)=mid rise=$&index
  let before = hit - 1n
  let early = start + 4n
  let late = start + 5.75n
  meas tran vout_before find v(xdut.vout) at=$&before
  meas tran vref_before find v(xdut.vref) at=$&before
  meas tran early_level find over at=$&early
  meas tran late_level find over at=$&late
  let level = (vout_before - vref_before) * 1e3
  let held = early_level - (late_level - early_level) * 4 / 1.75
  echo "width$&index = $&width"
  echo "rundown$&index = $&start"
  echo "start_mv$&index = $&level"
  echo "held$&index = $&held"
  let index = index + 1
end

* the full-scale rundown, whose restore gives the slope of v0 in LSB
meas tran finish when v(rd)=mid fall=3
echo "finish3 = $&finish"
let clock = v(clk_cmp)
wrdata rundown.txt over clock
echo "logic_level = $&logic_level"
.endc
.end
