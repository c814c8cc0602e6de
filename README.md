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
Written from the values.csv of the clean-clone `.ci/run` of commit 108053b (2026-12-21, 8 cores, empty HOME).

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| bin_width_a | 89.88 to 105.47 ps | 96.62 to 98.55 (10 samples) | 95.8 to 97.89 (10 samples) | 97.44 to 99.17 (10 samples) | extracted core | met |
| bin_width_b | 179.69 to 210.92 ps | 194.3 | 192.7 | 195.8 | extracted core | met |
| ramp_nonlinearity | at most 1 LSB | 0.03376 | 0.0386 | 0.08126 | extracted core | met |
| dnl_a | at most 0.5 LSB | 0.004431 | 0.006052 | 0.005059 | model, fitted to block runs of the extracted core | met |
| inl_a | at most 1 LSB | 0.06622 | 0.1296 | 0.1144 | model, fitted to block runs of the extracted core | met |
| model_agreement | at most 3 % | 0.5808 | 0.7886 | 1.009 | model, fitted to block runs of the extracted core | met |
| conversion_time_a | at most 1400 ns | 1243 | 1243 | 1250 | extracted core | met |
| conversion_time_b | at most 1400 ns | 1275 | 1275 | 1275 | extracted core | met |
| conversion_lsb | 89.88 to 105.47 ps | 97.64 | 96.76 | 97.67 | extracted core | met |
| conversion_error | at most 2 LSB | 0.02486 | not judged | not judged | extracted core | met |
| analog_power | at most 150 uW | 104.1 | not judged | not judged | extracted core | met |
| tac_stability | at least 60 deg | 82.85 | 78.64 | 85.6 | schematic | met |
| noise | at most 30 ps, stretch | 45.58 | 39.23 | 50.21 | schematic | missed |
| inl_b | at most 1 LSB, stretch | 0.06753 | 0.1334 | 0.1137 | model, fitted to block runs of the extracted core | met |
| logic_bench | at most 0 | 0 | not judged | not judged | RTL | met |
| logic_reset | at most 0 | 0 | not judged | not judged | RTL | met |
| logic_route | at most 0 | 0 | not judged | not judged | routed logic, worse of the kit's slow and fast corners | met |
| logic_setup_slack | at least 0 ns | 0.3892 | not judged | not judged | routed logic, worse of the kit's slow and fast corners | met |
| logic_hold_slack | at least 0 ns | 0.0732 | not judged | not judged | routed logic, worse of the kit's slow and fast corners | met |
| history_shift | at most 0.25 LSB | 0.1948 | 0.1402 | 3.052 | extracted core | missed, listed as pending |
| source_headroom | at least 50 mV | 79.74 | 68.29 | 89.93 | schematic | met |
| integrator_headroom | at least 50 mV | -18.17 | -6.897 | -52.15 | schematic | missed, listed as pending |
| boost_stability | at least 60 deg | 72.41 | 71.03 | 72.19 | schematic | met |
| startup_time | at most 10 us | 4.264 | 3.673 | 4.293 | schematic | met |
| conversion_error_corners | at most 2 LSB | 0.02486 | 1.045 | 0.9829 | extracted core | met |
| vref_memory | at most 0.25 LSB | not judged | 0.02021 | not judged | extracted core | met |
| core_expansion | 59.26 to 69.54 | 64.37 | 65.13 | 63.78 | extracted | met |
<!-- end of results -->

bin_a, bin_b, ramp_linearity, headroom and history drive ramp_on through a kit buffer into bustac
without its ramp gate, while conversion, conversion_b and vref_memory run the whole macro with the ramp
gate and the logic. tac_loop, boost_loop, noise and headroom simulate the core's schematic leaves, because they
break a loop inside the core, run .noise on single blocks or probe the core's devices. The loop
and noise testbenches load the integrator as the core does, with the ramp source on vin and the
sampler on vout, and noise takes every part at full scale (a 19.9 ns ramp, printed as
arrival_ns, and its restore). headroom scans the integrator's input, cascode and load devices
beside the sources (integrator_headroom). Every
other testbench of signoff/bustac.toml simulates the extracted core. The flow testbench takes
bustac_ctrl through the kit's stock OpenROAD flow (flow/) and reports the worse of its slow and
fast corners with a 5% derate. The model testbench (benches/model.py) fits the parameters of the
real-number model at each corner from block runs of the bias tree, the extracted core and the
comparator, runs the model with bustac_ctrl under Verilator on 65,536 stratified hits in each range
(benches/model_histogram.sv), and takes DNL and INL from the code histograms with
bustac.linearity. Its mean bin width in range A is compared with the transistor bin width of the
shortest and the longest of its 16 held ramps, each held level read on that ramp's own restore and
both restored in one rundown of the same circuit. The logic testbench (tests/rtl) runs bustac_ctrl around the
real-number model of bustac in Icarus and checks every code against the ideal code of its ramp.

ramp_linearity and the model read each held level where the count starts. The plate switch closes
and I_S turns on together at rd, and the sampler's drivers settle 2 ns (tt) to 4 ns (ss_cold)
after it, so the level is read on the ramp's own restore from 4 to 5.75 ns after rd, before the
first comparator clock, and taken back along that line to rd.

Further records, each run outside CI and written down with its run: the crossed corners of
every block (doc/crossed_corners.rst), the comparator's offset over 30 mismatch samples
(doc/comparator_offset.rst), the conversion_b mismatch run (doc/conversion_b_mismatch.rst), the
hold step of the 16 held ramps at tt (doc/hold_step.rst, `make hold-step`), the
simulation-time study (doc/simulation_time.rst), the design review (doc/design_review.rst) and
the design failures (doc/failures.rst).

## Layout

![core layout](doc/core_layout.png)

The core (ramp source, integrator, C0 sampler and the sampler's track gate) is drawn by layout/core.tcl, which `make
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

Every figure here is from the clean-clone `.ci/run` that the results table names (commit 108053b),
on 8 cores, with the extracted core, run as `/usr/bin/time -v bash .ci/run` with an empty HOME.
The whole run took 58.3 minutes, 44.3 of them in the spec check of signoff/bustac.toml and 11.6 in
its faults check, and 298 minutes of CPU time (user plus system), against the 30 minutes and 150
minutes aimed at, so both budgets are missed and stand in signoff/pending (simulation_cost). The
same decks ran about 1.35 times slower than in the run of 95020a3 on this machine (49.8 minutes
and 261 minutes, bin_a 2.3 to 3.0 minutes a run there against 3.0 to 3.9 here), and 2.3 to 2.5
times slower than on the machine that measured 87bd9d5 (23.3 minutes and 131 minutes). The times
are wall minutes of each run while 8 ran at once, and the simulated times are the decks' own stop
times.

| testbench | runs in CI | simulated us a run | minutes a run | minutes per simulated us | budget (min/us) | minutes in all |
|---|---|---|---|---|---|---|
| conversion | 3 corners | 3.44 | 13.6 to 14.8 | 3.95 to 4.30 | 2 | 41.9 |
| conversion_b | 3 corners | 2.39 | 8.4 to 9.0 | 3.51 to 3.77 | 1.5 | 26.2 |
| vref_memory | ss_cold | 3.62 | 14.0 | 3.87 | 1.5 | 14.0 |
| history | 3 corners | 9.3 | 6.2 to 6.7 | 0.67 to 0.72 | | 19.6 |
| bin_a | 3 corners x 10 samples | 2.07 | 3.0 to 3.9 | 1.45 to 1.88 | 1.2 | 106.5 |
| bin_b | 3 corners | 2.10 | 3.4 to 3.6 | 1.62 to 1.71 | 1.2 | 10.5 |
| ramp_linearity | 3 corners | 16 ramps and a rundown | 3.8 to 4.0 | | | 11.7 |
| model | 3 corners | block runs and 2 x 65,536 conversions of the model | 4.4 to 4.7 (two ngspice runs side by side) | | | 13.8 |
| headroom | 3 corners | 2 ramps and a rundown | 1.9 to 2.0 | | | 5.7 |
| boost_loop, noise, startup, tac_loop | 3 corners each | ac, .noise, 30 us | 0.3 to 1.8 | | | 9.4 |
| flow | once | OpenROAD, 2 threads | 3.6 | | | 3.6 |
| logic | once | 1.24 ms of RTL in Icarus | under 0.1 | | | under 0.1 |

The whole-circuit testbenches carry the ramp gate's kit cells, which add about as many
transistors as the core has, and the logic through XSPICE, for which ngspice lowers the
truncation tolerance to 1. conversion_b and vref_memory restore ngspice's default of 7, which
takes 41% fewer iterations. The conversion testbench keeps 2 from each decision through the next
reset, idle, ramp and hold, because larger tolerances there leave every ramp about 0.8 LSB high,
which moves absolute codes but not bin widths, and runs each count at 7. That takes 20 to 27%
fewer iterations than 2 throughout, with the same codes, conversion time and lsb_ps at every
corner. conversion and conversion_b ran over their budgets of 2 and 1.5 minutes per simulated
microsecond in this run (4.30 and 3.77 at worst), and the conversion testbench took 13.6 to 14.8
minutes a run against the 5 minutes aimed at for a whole-circuit testbench; these budgets are
missed and stated here. The model testbench's transistor bin width is the secant of its held
ramps, and the rundowns of ramp_linearity and headroom end at their crossing. history, whose
long idle around a refresh is half of its time points, takes 19.6 minutes. bin_a spends 88% of
its CPU time in device evaluation and about 40 of its 53 time points a clock cycle at the two
clock edges, and every looser step or tolerance tried either moved lsb_ps at ff_hot by 0.02 to
0.04% or stopped a run there, so its deck stays as it is. bin_a,
bin_b, ramp_linearity and headroom leave the ramp gate out and drive ramp_on through a kit buffer.
bin_a and bin_b keep gear with steps of up to 0.3 ns, because cheaper steps each stopped one
mismatch sample. The model testbench runs its independent ngspice runs side by side, one thread
each, and the model with the logic under Verilator. The profile, the tolerance study and the
options tried are in doc/simulation_time.rst. The faults check reruns bin_b (range polarity) and
the model testbench (reference divider) at the three corners, two corners at a time, and the
logic testbench once; signoff/core.toml (DRC, LVS, extraction, core_gain and the layout fault)
takes under a minute.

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
| xschem/ | leaf blocks as xschem schematics: ramp_gate, bias, ramp_source, tac, sampler, track, comparator |
| layout/ | the Magic Tcl script that draws the core, and the script of its picture |
| spice/ | hand-written levels above the leaves: core (ramp source, integrator, sampler, track gate) and bustac |
| rtl/ | the conversion-control logic, bustac_ctrl |
| model/ | the real-number model of bustac (ramp gate, integrator, sampler and comparator), bustac_model |
| flow/ | the script, configuration and constraints that take bustac_ctrl through the stock OpenROAD flow |
| benches/ | ngspice testbenches, one a [[bench]] of signoff/bustac.toml |
| bustac/ | the Python measurement code that the testbenches call after ngspice, DNL and INL from code histograms (bustac.linearity), the model's fit (bustac.model_fit), and the generators of the results table and the datasheet |
| signoff/ | the sign-off configurations (bustac and the drawn core), the locked limits and the list of open items |
| tests/ | unit tests, the logic testbench and planted faults |
| doc/ | the datasheet and its plots, the design review, the design failures, the records of runs outside CI, the results behind the README's table and the datasheet |
