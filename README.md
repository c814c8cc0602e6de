# bustac

bustac is a fine-time interpolator IP for the time-of-arrival path of an impulse-radio ranging
receiver on IHP SG13G2. It resolves a pulse-detector edge (the hit) to a 97.7 ps bin between edges
of a 160 MHz reference, and a second range gives 195.3 ps bins over a doubled window.

The interpolator is a dual-slope Wilkinson time-to-amplitude converter. A fast current I_F of
4 uA flows into an integrator for the ramp time T, so its output falls by I_F T / CF. C0 = 4 CF
tracks the output and is held, and a slow current I_S = I_F / 16 then restores C0 while 160 MHz
cycles are counted. The restore takes 64 T, so one count is 6.25 ns / 64 = 97.7 ps, with a current
ratio of only 16:1. In range B half of the fast units are switched off and one count is 195.3 ps.

```
                           hit   clk160
                            |      |
                      +-----v------v-------+ hit_q               range_b
                      |      ramp_gate     |------------------+     |
                      |     (kit cells)    |<-----------+     |     |
                      +--------+-----------+ hit_clear_n|     |     |
 iref  range_q                 | ramp_on     stop_en    |     |     |
   |     |                     |                        |     |     |
 +-v-----v-+ vbp, vbp_hi +------v------+        +-------+-----v-----v--+
 |  bias   |------------>| ramp_source |        |     bustac_ctrl      |--> code[7:0], valid, busy
 |         | vbpc        +------+------+        |   (SystemVerilog)    |
 |         |                    | I_F into vin  +--+-----+-----+----+--+
 |         | vbnc, vbpl, +------v------+ vout      |     |     |    ^ cmp_out
 |         | vbplc  ---->|     tac     |----+   rst_tac  smp   rd   |
 |         |             +------^------+    |                 clk_cmp
 |         | vref               |rst_tac    |                  |    |
 |         |-----+       +------+------+    | v0     +---------v----+---+
 |         |     +------>|   sampler   |<---+------->|   comparator   |
 +---------+     |       |  C0, I_S    |             |   StrongARM    |
                 |       +-------------+             +-------^--------+
                 +-------------------------------------------+ vref, vbnp
```

## Results

The table is written by `make results` from the values.csv of one whole `signoff run` of each
configuration, which the table's first line names. Its source column says whether a figure came
from the extracted core (capacitance only, with the bias tree, the comparator and the kit
buffers as schematics with estimated wire loads) or from schematics alone. The rows are the
specification's, from signoff/bustac.limits.toml, and the project's own, from
signoff/bustac.toml and signoff/core.toml. A row listed in signoff/pending is still open.

<!-- results: written by make results, do not edit -->
Written from the values.csv of signoff/bustac.toml and signoff/core.toml in the clean-clone `.ci/run` of commit 4f4ce94 (2026-12-20, 8 cores, empty HOME); the values.csv files beside this one are signoff's own, copied by `make results`.

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| bin_width_a | 89.88 to 105.47 ps | 96.91 to 98.5 (10 samples) | 95.88 to 97.74 (10 samples) | 97.89 to 99.35 (10 samples) | extracted core | met |
| bin_width_b | 179.69 to 210.92 ps | 194.8 | 193.3 | 196.5 | extracted core | met |
| ramp_nonlinearity | at most 1 LSB | 0.08145 | 0.12 | 0.09424 | extracted core | met |
| dnl_a | at most 0.5 LSB | not run | not run | not run | none | not run |
| inl_a | at most 1 LSB | not run | not run | not run | none | not run |
| model_agreement | at most 3 % | not run | not run | not run | none | not run |
| conversion_time_a | at most 1400 ns | 1251 | 1251 | 1251 | extracted core | met |
| conversion_time_b | at most 1400 ns | 1276 | 1276 | 1282 | extracted core | met |
| conversion_lsb | 89.88 to 105.47 ps | 98.44 | 97.65 | 99.26 | extracted core | met |
| conversion_error | at most 2 LSB | 1.046 | not judged | not judged | extracted core | met |
| analog_power | at most 150 uW | 96.9 | not judged | not judged | extracted core | met |
| tac_stability | at least 60 deg | 80.46 | 71.3 | 80.01 | schematic | met |
| noise | at most 30 ps, stretch | 40.16 | 33.81 | 45.02 | schematic | missed |
| inl_b | at most 1 LSB, stretch | not run | not run | not run | none | not run |
| logic_bench | at most 0 | not run | not judged | not judged | none | not run |
| logic_reset | at most 0 | 0 | not judged | not judged | RTL | met |
| logic_route | at most 0 | 0 | not judged | not judged | routed logic, worse of the kit's slow and fast corners | met |
| logic_setup_slack | at least 0 ns | 0.1553 | not judged | not judged | routed logic, worse of the kit's slow and fast corners | met |
| logic_hold_slack | at least 0 ns | 0.0639 | not judged | not judged | routed logic, worse of the kit's slow and fast corners | met |
| source_headroom | at least 50 mV | 79.71 | 68.32 | 89.93 | schematic | met |
| boost_stability | at least 60 deg | 70.95 | 70.71 | 70.57 | schematic | met |
| startup_time | at most 10 us | 4.264 | 3.673 | 4.293 | schematic | met |
| conversion_error_corners | at most 2 LSB | 1.046 | 2.048 | 1.046 | extracted core | missed, listed as pending |
| vref_memory | at most 0.25 LSB | not judged | 0.1865 | not judged | extracted core | met |
| core_expansion | 59.26 to 69.54 | 64.18 | 64.88 | 63.52 | extracted | met |
<!-- end of results -->

bin_a, bin_b, ramp_linearity and headroom drive ramp_on through a kit buffer into bustac without
its ramp gate, while conversion, conversion_b and vref_memory run the whole macro with the ramp
gate and the logic. tac_loop, boost_loop, noise and headroom simulate the core's schematic leaves, because they
break a loop inside the core, run .noise on single blocks or probe the core's devices. Every
other testbench of signoff/bustac.toml simulates the extracted core. The flow testbench takes
bustac_ctrl through the kit's stock OpenROAD flow (flow/) and reports the worse of its slow and
fast corners with a 5% derate. The model testbench (benches/model.py) fits the parameters of the
real-number model at each corner from block runs of the bias tree, the extracted core and the
comparator, runs the model with bustac_ctrl under Verilator on 65,536 stratified hits in each range
(benches/model_histogram.sv), and takes DNL and INL from the code histograms with
bustac.linearity. Its mean bin width in range A is compared with a transistor bin width from two
conversions of the same circuit. The logic testbench (tests/rtl) runs bustac_ctrl around the
real-number model of bustac in Icarus and checks every code against the ideal code of its ramp.

Further records, each run outside CI and written down with its run: the crossed corners of
every block (doc/crossed_corners.rst), the comparator's offset over 30 mismatch samples
(doc/comparator_offset.rst), the conversion_b mismatch run (doc/conversion_b_mismatch.rst), the
simulation-time study (doc/simulation_time.rst), the design review (doc/design_review.rst) and
the design failures (doc/failures.rst).

## Layout

![core layout](doc/core_layout.png)

The core (ramp source, integrator and C0 sampler) is drawn by layout/core.tcl, which `make
layout` runs in Magic. The kit's generators draw every transistor and MIM unit, and the script
places and wires them: Metal2 stubs from each terminal into Metal3 tracks in a channel beside
each row, Metal4 spines between channels near their own terminals, and Metal5 and TopMetal1 tabs
from the capacitor plates into Metal4 lines in the gaps of the capacitor array. From the bottom
up the core holds the NMOS row (integrator input and cascode, reset switches, bottom-plate
switch and the NMOS drivers), the PMOS row (integrator load and cascode, boost amplifier, the
PMOS drivers, and the sampler's top-switch PMOS in its own n-well on vout), the source array and
the capacitor array, each row in its own guard ring.

The 16 fast units and the slow unit form a two-row array with a dummy at each end of each row
and one at the centre of the row without the slow unit. vbp and vbp_hi units alternate along and
between the rows, so both groups have their centroid at the array's centre, where the slow unit
sits, and each cascode stands in the facing row. The capacitors form a 5 by 5 array of 14 um
units with CF in the centre, C0's four units on the corners of the inner 3 by 3, dummies between
and around them, and the 3.65 um trim in the ring beside CF. vin, vout, v0 and the integrator's
plate are kept apart by a supply track or an empty one in every channel, and the steering tails
have empty tracks on both sides, because their coupling bent the sampled ramp. The core measures
133.7 by 207.7 um. signoff/core.toml checks its DRC (the kit's KLayout deck), its LVS (Magic and
netgen) and one row on the core alone, and plants a layout fault that leaves one C0 unit
unconnected.

## Simulation time

Every figure here is from the clean-clone `.ci/run` that the results table names, on 8 cores,
with the extracted core. The whole run took 19.8 minutes, 16.2 of them in the spec check of
signoff/bustac.toml, and 116 minutes of CPU time (user plus system), against the 30 minutes and
150 minutes aimed at. By its CPU time it would take about an hour on a 2-core machine. The times
are wall minutes of each run while 8 ran at once, and the simulated times are the decks' own stop
times.

| testbench | runs in CI | simulated us a run | minutes a run | minutes per simulated us | budget (min/us) | minutes in all |
|---|---|---|---|---|---|---|
| conversion | 3 corners | 3.45 | 5.9 to 6.1 | 1.7 to 1.8 | 2 | 18.0 |
| conversion_b | 3 corners | 2.39 | 2.8 to 3.0 | 1.2 to 1.25 | 1.5 | 8.6 |
| vref_memory | ss_cold | 3.45 | 4.1 | 1.2 | 1.5 | 4.1 |
| bin_a | 3 corners x 10 samples | 2.07 | 1.7 to 2.1 | 0.8 to 1.0 | 1.2 | 54.6 |
| bin_b | 3 corners | 2.10 | 1.7 to 1.9 | 0.8 to 0.9 | 1.2 | 5.3 |
| ramp_linearity | 3 corners | 16 ramps and a rundown | 2.3 to 2.5 | | | 7.2 |
| headroom | 3 corners | 2 ramps and a rundown | 1.3 | | | 3.9 |
| boost_loop, noise, startup, tac_loop | 3 corners each | ac, .noise, 30 us | 0.1 to 0.3 | | | 2.2 |
| flow | once | OpenROAD, 2 threads | 1.7 | | | 1.7 |

The whole-circuit testbenches run the logic through XSPICE, for which ngspice lowers the
truncation tolerance to 1. conversion_b and vref_memory restore ngspice's default of 7, which
takes 41% fewer iterations. The conversion testbench takes 2, because larger tolerances leave
every ramp about 0.8 LSB high, which moves absolute codes but not bin widths. bin_a and bin_b
keep gear with steps of up to 0.3 ns, because cheaper steps each stopped one of the 30 mismatch
samples. The conversion testbench at tt took 6.1 minutes in CI, above the 5 minutes a run aimed
at for a whole-circuit testbench, and 6.7 minutes alone on one core while two other simulations
ran. The profile, the tolerance study and the options tried are in doc/simulation_time.rst. The
range polarity fault reruns bin_b at the three corners (3.1 minutes), and signoff/core.toml (DRC,
LVS, extraction, core_gain and the layout fault) takes under a minute.

## Setting up

The machine needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice with d_cosim and Icarus Verilog
support, xschem, Magic, Icarus Verilog, Verilator, OpenROAD-flow-scripts under `FLOW_HOME` (default
/opt/orfs/flow) with OpenROAD, Yosys and tclsh, and `signoff`, and KLayout's Python module in
`$PYTHON_EXE` for the layout picture. `signoff` is the project's sign-off command and a
tool that the project needs. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN`
means that every failing item is on the list of open items, signoff/pending.

The datasheet is doc/datasheet.rst. Its characteristics table and plots are written by
`make results RESULTS_RUN=... RUN_LABEL='...'` from a whole `signoff run`, together with the
README's table, and `make datasheet` writes them again from the copy in doc/results (matplotlib
from requirements.txt).

One conversion of three hits at the typical corner, which prints the codes and their errors:

    make conversion

The tests (the Python and logic unit tests, then `signoff run` on every configuration in
signoff/), as CI runs them:

    bash .ci/run

## Layout of the project

| folder | content |
|---|---|
| xschem/ | leaf blocks as xschem schematics: ramp_gate, bias, ramp_source, tac, sampler, comparator |
| layout/ | the Magic Tcl script that draws the core, and the script of its picture |
| spice/ | hand-written levels above the leaves: core (ramp source, integrator, sampler) and bustac |
| rtl/ | the conversion-control logic, bustac_ctrl |
| model/ | the real-number model of bustac (ramp gate, integrator, sampler and comparator), bustac_model |
| flow/ | the script, configuration and constraints that take bustac_ctrl through the stock OpenROAD flow |
| benches/ | ngspice testbenches, one a [[bench]] of signoff/bustac.toml |
| bustac/ | the Python measurement code that the testbenches call after ngspice, DNL and INL from code histograms (bustac.linearity), the model's fit (bustac.model_fit), and the generators of the results table and the datasheet |
| signoff/ | the sign-off configurations (bustac and the drawn core), the locked limits and the list of open items |
| tests/ | unit tests, the logic testbench and planted faults |
| doc/ | the datasheet and its plots, the design review, the design failures, the records of runs outside CI, the results behind the README's table and the datasheet |
