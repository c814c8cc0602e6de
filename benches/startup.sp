startup: bias tree, vref and their loads from vdd = 0, settling of every bias line

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tramp=1u tend=30u

* supplies rise together from 0 over tramp, iref follows the supply
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdig vdd_dig 0 pwl(0 0 {tramp} {vdd_dig})
iref vdd iref pwl(0 0 {tramp} 5u)

* range A, held by the logic while rst_n is low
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

* cascoded unit sources on vbp and vbp_hi into fixed drains
vunit unit_out 0 0.35
vunit_hi unit_hi_out 0 0.35
xsu unit_node vbp vdd vdd sg13_lv_pmos w=1u l=9u ng=1 m=1
xcu unit_out vbpc unit_node vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xsh unit_hi_node vbp_hi vdd vdd sg13_lv_pmos w=1u l=9u ng=1 m=1
xch unit_hi_out vbpc unit_hi_node vdd sg13_lv_pmos w=1u l=1u ng=1 m=1

* integrator held in reset on its own supply branch
vtac_sense vdd vdd_tac 0
xrst_drive rst vdd_dig vdd_dig 0 sg13g2_buf_2
xtac vdd_tac 0 vbnc vbpl vbplc vref rst tac_in tac_out tac

* comparator with its clock stopped, on its own supply branch
vcmp_sense vdd vdd_cmp 0
xclk_drive clk 0 vdd_dig 0 sg13g2_buf_2
xcmp vdd_cmp 0 clk vref vref cmp_out vbnp comparator

.option method=gear reltol=1e-4
.save v(vref) i(vunit) i(vunit_hi) i(vtac_sense) i(vcmp_sense)

.control
set num_threads=1
tran 5n 30u
let t_ramp = 1u
let t_end = 30u
let i_unit = -i(vunit)
let i_unit_hi = -i(vunit_hi)
let i_tac = i(vtac_sense)
let i_cmp = i(vcmp_sense)

* settling: last time each line leaves its band around the value at the end of the run
set failed = 0
set settle_us = 0
let vref_final = 0
meas tran vref_final find v(vref) at=29.9u
let vref_error = abs(v(vref) - vref_final) - 0.13m
let t_vref = 0
meas tran t_vref when vref_error=0 cross=last from=1u to=29.9u
if t_vref < 1u
  set failed = 1
end
let vref_us = (t_vref - t_ramp) * 1e6
set vref_us = "$&vref_us"
set settle_us = "$&vref_us"
echo "vref_final = $&vref_final"
echo "vref_us = $vref_us"

foreach line i_unit i_unit_hi i_tac i_cmp
  let final = 0
  meas tran final find $line at=29.9u
  let error = abs($line - final) - 1e-3 * abs(final)
  let error_start = 1
  meas tran error_start find error at=1u
  let t_line = 0
  meas tran t_line when error=0 cross=last from=1u to=29.9u
  if (t_line < 1u) & (error_start <= 0)
    let t_line = t_ramp
  end
  if (t_line < 1u) | (abs(final) < 1n)
    set failed = 1
  end
  let line_us = (t_line - t_ramp) * 1e6
  echo "$line: final $&final A, settled $&line_us us"
  if line_us > $settle_us
    set settle_us = "$&line_us"
  end
end

* the window must leave the last crossing well before the end of the run
if $settle_us > 20
  set failed = 1
end
if $failed = 1
  echo "settle_us = failed"
else
  echo "settle_us = $settle_us"
end
.endc
.end
