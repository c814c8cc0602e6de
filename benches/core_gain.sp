expansion of the extracted core, two ramps and their restores
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/core/bias_fixture.spice
.option method=gear reltol=1e-3

.param tck=6.25n tedge=100p tarm=60n thit=150n tramp=6.5n
.param tstop={thit+tramp} thold={tstop+25n} trd={tstop+31.25n} tend={trd+1.25*64*tramp+150n}
.csparam tend={tend} logic_level={vdd_dig}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
iref vdd iref 5u

* control lines as the logic drives them, each through a kit buffer
vrst rst_s 0 pwl(0 {vdd_dig} {tarm} {vdd_dig} {tarm+tedge} 0)
vsmp smp_s 0 pwl(0 {vdd_dig} {thold} {vdd_dig} {thold+tedge} 0)
vramp ramp_s 0 pwl(0 0 {thit} 0 {thit+tedge} {vdd_dig} {tstop} {vdd_dig} {tstop+tedge} 0)
vrd rd_s 0 pwl(0 0 {trd} 0 {trd+tedge} {vdd_dig})
xbrst rst rst_s vdd_dig 0 sg13g2_buf_2
xbsmp smp smp_s vdd_dig 0 sg13g2_buf_2
xbramp ramp_on ramp_s vdd_dig 0 sg13g2_buf_2
xbrd rd rd_s vdd_dig 0 sg13g2_buf_2

xbias vdd 0 iref 0 vbp vbp_hi vbpc vbnc vbpl vbplc vref vbnp bias_fixture
xdut vdd 0 vbp vbp_hi vbpc vbnc vbpl vbplc vref ramp_on rst smp rd vout v0 core

* the comparator's preamplifier input, 35 to 55 fF
cload v0 0 45f

.control
set num_threads=1
set ramps = ( 6.5e-9 18.5e-9 )
set widths = ( )
set restores = ( )
foreach ramp $ramps
  alterparam tramp = $ramp
  reset
  save v(ramp_on) v(rd) v(v0) v(vref)
  tran 0.1n $&tend 0 1n
  let width = 0
  let start = 0
  let finish = 0
  let mid = logic_level / 2
  let over = v(v0) - v(vref)
  meas tran width trig v(ramp_on) val=mid rise=1 targ v(ramp_on) val=mid fall=1
  meas tran start when v(rd)=mid rise=1
  meas tran finish when over=0 rise=1 from=$&start
  let restore = finish - start
  set widths = ( $widths $&width )
  set restores = ( $restores $&restore )
end

* a measure that failed left zero behind, so the figure is printed only when all four hold
let width1 = $widths[1]
let width2 = $widths[2]
let restore1 = $restores[1]
let restore2 = $restores[2]
if width1 > 0 & width2 > width1 & restore1 > 0 & restore2 > restore1
  let expansion = (restore2 - restore1) / (width2 - width1)
  let restore_ns = 1e9 * restore2
  echo "restore_long_ns = $&restore_ns"
  echo "expansion = $&expansion"
else
  echo "a ramp or a restore was not measured"
end
.endc
.end
