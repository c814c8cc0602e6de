the same short ramp after the operating point, after a long idle, after a full-scale and after a short conversion
.include build/core/bustac_block.spice

* node shunt as in bin_a, which stopped with 'timestep too small' at iref without it
.option rshunt=1e12
.option method=gear reltol=1e-3

* The logic's sequence on the clk160 grid: smp falls at c4, rd rises at c5, clk_cmp runs from c6 to the
* decision, the reset lasts 16 cycles and re-arms with smp high, and the idle refresh is a reset of 4
* cycles after 509 armed ones. Each decision comes margin cycles after the one of the ideal code, so the
* rundown always holds the crossing; C0 tracks through the reset, so the overshoot is not remembered.
.param tck=6.25n tclock=2n tedge=100p tflop=130p tgate=50p margin=12
.param short=6.7871n full=19.2n code_short=21 code_full=148
.param dec_short={code_short+56+margin} dec_full={code_full+56+margin}

* edges in clk160 cycles: the short ramp after the operating point, after the refresh of a long idle,
* then a full-scale ramp, the short one after it and the short one after that
.param arm0=22
.param stop1=29 dec1={stop1+dec_short} arm1={dec1+16}
.param refresh={arm1+509}
.param stop2={refresh+4+495} dec2={stop2+dec_short} arm2={dec2+16}
.param stop3={arm2+7} dec3={stop3+dec_full} arm3={dec3+16}
.param stop4={arm3+7} dec4={stop4+dec_short} arm4={dec4+16}
.param stop5={arm4+7} dec5={stop5+dec_short} arm5={dec5+16}
.param tend={tclock+(arm5+8)*tck}
.csparam tend={tend} logic_level={vdd_dig}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
iref vdd iref 5u

vrst rst_s 0 pwl(0 {vdd_dig}
+ {tclock+arm0*tck+tflop} {vdd_dig} {tclock+arm0*tck+tflop+tedge} 0
+ {tclock+dec1*tck+tflop} 0 {tclock+dec1*tck+tflop+tedge} {vdd_dig} {tclock+arm1*tck+tflop} {vdd_dig} {tclock+arm1*tck+tflop+tedge} 0
+ {tclock+refresh*tck+tflop} 0 {tclock+refresh*tck+tflop+tedge} {vdd_dig} {tclock+(refresh+4)*tck+tflop} {vdd_dig} {tclock+(refresh+4)*tck+tflop+tedge} 0
+ {tclock+dec2*tck+tflop} 0 {tclock+dec2*tck+tflop+tedge} {vdd_dig} {tclock+arm2*tck+tflop} {vdd_dig} {tclock+arm2*tck+tflop+tedge} 0
+ {tclock+dec3*tck+tflop} 0 {tclock+dec3*tck+tflop+tedge} {vdd_dig} {tclock+arm3*tck+tflop} {vdd_dig} {tclock+arm3*tck+tflop+tedge} 0
+ {tclock+dec4*tck+tflop} 0 {tclock+dec4*tck+tflop+tedge} {vdd_dig} {tclock+arm4*tck+tflop} {vdd_dig} {tclock+arm4*tck+tflop+tedge} 0
+ {tclock+dec5*tck+tflop} 0 {tclock+dec5*tck+tflop+tedge} {vdd_dig} {tclock+arm5*tck+tflop} {vdd_dig} {tclock+arm5*tck+tflop+tedge} 0
+ )

* smp is high from the operating point through the first reset, as the logic holds it while rst_n is low
vsmp smp_s 0 pwl(0 {vdd_dig}
+ {tclock+(stop1+4)*tck+tflop} {vdd_dig} {tclock+(stop1+4)*tck+tflop+tedge} 0 {tclock+arm1*tck+tflop} 0 {tclock+arm1*tck+tflop+tedge} {vdd_dig}
+ {tclock+refresh*tck+tflop} {vdd_dig} {tclock+refresh*tck+tflop+tedge} 0 {tclock+(refresh+4)*tck+tflop} 0 {tclock+(refresh+4)*tck+tflop+tedge} {vdd_dig}
+ {tclock+(stop2+4)*tck+tflop} {vdd_dig} {tclock+(stop2+4)*tck+tflop+tedge} 0 {tclock+arm2*tck+tflop} 0 {tclock+arm2*tck+tflop+tedge} {vdd_dig}
+ {tclock+(stop3+4)*tck+tflop} {vdd_dig} {tclock+(stop3+4)*tck+tflop+tedge} 0 {tclock+arm3*tck+tflop} 0 {tclock+arm3*tck+tflop+tedge} {vdd_dig}
+ {tclock+(stop4+4)*tck+tflop} {vdd_dig} {tclock+(stop4+4)*tck+tflop+tedge} 0 {tclock+arm4*tck+tflop} 0 {tclock+arm4*tck+tflop+tedge} {vdd_dig}
+ {tclock+(stop5+4)*tck+tflop} {vdd_dig} {tclock+(stop5+4)*tck+tflop+tedge} 0 {tclock+arm5*tck+tflop} 0 {tclock+arm5*tck+tflop+tedge} {vdd_dig}
+ )

vrd rd_s 0 pwl(0 0
+ {tclock+(stop1+5)*tck+tflop} 0 {tclock+(stop1+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec1*tck+tflop} {vdd_dig} {tclock+dec1*tck+tflop+tedge} 0
+ {tclock+(stop2+5)*tck+tflop} 0 {tclock+(stop2+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec2*tck+tflop} {vdd_dig} {tclock+dec2*tck+tflop+tedge} 0
+ {tclock+(stop3+5)*tck+tflop} 0 {tclock+(stop3+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec3*tck+tflop} {vdd_dig} {tclock+dec3*tck+tflop+tedge} 0
+ {tclock+(stop4+5)*tck+tflop} 0 {tclock+(stop4+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec4*tck+tflop} {vdd_dig} {tclock+dec4*tck+tflop+tedge} 0
+ {tclock+(stop5+5)*tck+tflop} 0 {tclock+(stop5+5)*tck+tflop+tedge} {vdd_dig} {tclock+dec5*tck+tflop} {vdd_dig} {tclock+dec5*tck+tflop+tedge} 0
+ )

* ramp_on ends on the stop edge, as the stop flop ends it
vramp ramp_s 0 pwl(0 0
+ {tclock+stop1*tck-short} 0 {tclock+stop1*tck-short+tedge} {vdd_dig} {tclock+stop1*tck} {vdd_dig} {tclock+stop1*tck+tedge} 0
+ {tclock+stop2*tck-short} 0 {tclock+stop2*tck-short+tedge} {vdd_dig} {tclock+stop2*tck} {vdd_dig} {tclock+stop2*tck+tedge} 0
+ {tclock+stop3*tck-full} 0 {tclock+stop3*tck-full+tedge} {vdd_dig} {tclock+stop3*tck} {vdd_dig} {tclock+stop3*tck+tedge} 0
+ {tclock+stop4*tck-short} 0 {tclock+stop4*tck-short+tedge} {vdd_dig} {tclock+stop4*tck} {vdd_dig} {tclock+stop4*tck+tedge} 0
+ {tclock+stop5*tck-short} 0 {tclock+stop5*tck-short+tedge} {vdd_dig} {tclock+stop5*tck} {vdd_dig} {tclock+stop5*tck+tedge} 0
+ )

* the gated comparator clock, one burst a rundown from sources in series, each at 0 outside its burst
vclk1 clk_s1 0 pulse(0 {vdd_dig} {tclock+(stop1+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec1-stop1-5})
vclk2 clk_s2 clk_s1 pulse(0 {vdd_dig} {tclock+(stop2+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec2-stop2-5})
vclk3 clk_s3 clk_s2 pulse(0 {vdd_dig} {tclock+(stop3+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec3-stop3-5})
vclk4 clk_s4 clk_s3 pulse(0 {vdd_dig} {tclock+(stop4+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec4-stop4-5})
vclk5 clk_s clk_s4 pulse(0 {vdd_dig} {tclock+(stop5+6)*tck+tgate} {tedge} {tedge} {tck/2-tedge} {tck} {dec5-stop5-5})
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

* each conversion: ramp width, rundown window, and the start and held levels against vref
let index = 1
while index <= 5
  meas tran width trig v(ramp_on) val=mid rise=$&index targ v(ramp_on) val=mid fall=$&index
  meas tran start when v(rd)=mid rise=$&index
  meas tran finish when v(rd)=mid fall=$&index
  meas tran hit when v(ramp_on)=mid rise=$&index
  let before = hit - 1n
  let held = start - 1n
  meas tran vout_before find v(xdut.vout) at=$&before
  meas tran vref_before find v(xdut.vref) at=$&before
  meas tran v0_held find v(xdut.v0) at=$&held
  meas tran vref_held find v(xdut.vref) at=$&held
  let level = (vout_before - vref_before) * 1e3
  let step = (vref_held - v0_held) * 1e3
  echo "width$&index = $&width"
  echo "rundown$&index = $&start"
  echo "finish$&index = $&finish"
  echo "start_mv$&index = $&level"
  echo "held_mv$&index = $&step"
  let index = index + 1
end

let over = v(xdut.v0) - v(xdut.vref)
let clock = v(clk_cmp)
wrdata rundown.txt over clock
echo "logic_level = $&logic_level"
.endc
.end
