Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below was worked through a concrete case, and the plan carries its fix. The last
column names the run that covers the finding and what that run showed at the time of writing
(schematic figures). A later set of cases, found by reading the plan and the specification, is
listed after the first table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - An upward ramp with C0 tracking made the class-A load source 40 uA against a 36 uA bias, so
       the input device cut off and the fast sinks fell into triode in long ramps.
     - The ramp runs downward. PMOS sources push I_F = 4 uA into vin and the NMOS input device
       sinks 5 I_F. CF is 0.3 pF, C0 is 1.2 pF and the integrator runs at 40 uA.
     - ramp_linearity and bin_a at every corner. The held-ramp error is 0.035, 0.049 and 0.063 LSB
       (tt, ss_cold, ff_hot), and bin_a reads 97.2 to 98.6 ps over 10 samples at tt. The least
       margin is that of a steering device, -134, -78 and -186 mV, so the 50 mV budget is not met
       for the steering devices, whose cascodes keep the currents.
   * - R2
     - serious
     - NMOS sinks below a self-set baseline had no room, so I_S depended on v0 over the last 77
       counts of a rundown.
     - PMOS sources above vin and v0, baseline at vref, 50 mV of margin on every stack.
     - ramp_linearity: restore error 0.030, 0.49 and 0.046 LSB. The sources and cascodes keep
       126 mV and more at tt; the slow steering device is in triode (see R1).
   * - R3
     - serious
     - Codes defined as [k, k+1) against a counter that stops on the first edge after the crossing
       gave errors up to 1.5 LSB from a perfect circuit.
     - N = ceil(64 T / Tck), and N0 = 49 places code k over [k - 16, k - 15) LSB of T - Tmin.
       The testbench, the logic testbench and the Python package share one ideal-code rule.
     - conversion_error at tt: codes 18, 80 and 142 against ideal 18, 80 and 142 (0.05 LSB), and
       the unit test of the ideal code in tests/test_measure.py.
   * - R4
     - serious
     - A latch that kept the previous decision stopped the second hit of a run at N = 1.
     - The comparator latch is cleared while its clock is stopped, and the logic ignores cmp_out
       before c7.
     - conversion (three hits in one transient, all three codes right at tt), and the
       stale-decision case of the logic testbench.
   * - R5
     - minor
     - NMOS steering crossing low opens the sink at each edge.
     - PMOS steering pairs whose gates cross low (make before break), in the ramp source and the
       slow source.
     - ramp_source_op: glitch charge -2.3 and +2.2 fC at the two edges, which cancel to 0.1 to
       0.2 fC a pulse. conversion_error at tt is 0.05 LSB.
   * - R6
     - serious
     - A refresh could raise rst_tac during a ramp that the logic had not yet seen.
     - hit_en falls three cycles before a refresh, a two-flop copy of the hit flop on clk is read
       before rst_tac rises, and the refresh is skipped after a hit.
     - The refresh sweep of the logic testbench (hits at five offsets in every clk cycle from
       twelve cycles before to five cycles after a refresh start, in both ranges), its hit_q 3 ns
       after the last arm edge ahead of the refresh decision, and the cases of the refresh period,
       a hit right after re-arm and a reset during a refresh. Every hit is either refused or
       converted with its right code, a hit seen with busy low is converted, and no refresh falls
       inside a conversion.
   * - R7
     - serious
     - A range change could not settle in 64 cycles and could switch the stop clock mid-ramp.
     - Every unit keeps its density, range B turns 8 of 16 units off through vbp_hi, range_b is
       latched at re-arm, and hits are refused for 1024 cycles after a change.
     - bias_op settle_us (0.58 us at tt against 6.4 us), and the range cases of the logic
       testbench (hits refused while range_b differs from range_q and for 1024 cycles after a
       change).
   * - R8
     - serious
     - A negative comparator offset wrapped codes near Tmin to 255 and 254 with valid high.
     - A guard of 16 codes places Tmin at code 16, and code 255 with valid low marks saturation.
     - The saturation cases of the logic testbench around the model, with the comparator's
       output forced low (no decision) and high from c6 (a decision before N0), in both ranges.
   * - R9
     - serious
     - Circuit faults planted in the core stop acting once the core is drawn.
     - Circuit faults go into the bias tree, which stays schematic.
     - The range_q polarity fault (tests/faults/range_polarity.patch), which must fail
       bin_width_b, and the reference divider fault (tests/faults/cascode_bias.patch), which must
       fail inl_a through the model's fitted curvature. The second was checked by hand before it
       was planted: a tap of the divider moved alone (vbnc raised to 0.47 V, cascode margin
       -274 mV in tac_ramp) bent the long ramp by only 3.4% against the short one, because the
       boost loop holds the input device's drain, and the model read 0.60, 0.34 and 0.68 LSB of INL
       at tt, ss_cold and ff_hot. With the upper leg shortened, vref falls to 0.30 V under the same
       tap, the long ramp falls 7.1% short, and the model read 4.6 and 3.7 LSB at tt and ss_cold.
       These are `signoff sim` runs of patched copies of the tree at commit e35342d (tac_ramp on the schematic
       leaves, the model testbench on the extracted core). In the faults check of the clean-clone
       run of cf9fef5 the planted fault read 3.67 to 5.94 LSB of INL.
   * - R10
     - serious
     - The 2 LSB conversion error at tt had no budget for gain error, and one hit sat on a bin
       edge.
     - Gain error within 0.6% at tt, and the three hits sit at bin centres.
     - conversion_error at tt, 0.05 LSB. A 17 fF trim beside CF centres the gain (bin_a 97.6 ps at
       tt), and the hits sit at the centres of bins 2, 64 and 126.
   * - R11
     - serious
     - The comparator and integrator currents raised the power to 142 uW.
     - Power budgeted at 100 uW with a 15 uA comparator and a 40 uA integrator.
     - analog_power at tt, 92.3 uW. The comparator draws 14.3 uA at tt and 20.2 uA at ff_hot.
   * - R12
     - serious
     - A count reserve of 5.4 counts held neither a 3 sigma comparator offset nor the latency.
     - Offset sigma 1.5 mV, total gain error 4%, N at most 205 against 211 allowed.
     - conversion_time_b: 1276, 1282 and 1269 ns. The logic ends a count at 210, so a conversion
       without a decision also ends within 1.4 us after the longest range B ramp (the saturation
       cases of the logic testbench). The comparator's offset sigma is 2.1 mV, above the
       1.5 mV budget. The 10-sample mismatch run of conversion_b is not recorded yet (pending).
   * - R13
     - serious
     - At ss_cold short-channel NMOS and PMOS switches both stay off near 0.45 V.
     - Signal switches use longer channels. The sampler's top switch is NMOS 6u/0.5u with PMOS
       12u/0.5u whose well sits on vout (1.6 kOhm at most at ss_cold). The integrator's S0 is
       1.87 kOhm at most.
     - ramp_nonlinearity at ss_cold, 0.049 LSB, and bin_width_a at ss_cold, 96.5 to 98.9 ps over
       10 samples.
   * - R14
     - serious
     - Long sample switches inject signal-dependent charge and curve the sampled ramp.
     - Bottom-plate sampling on C0, the plate switch opening first.
     - ramp_nonlinearity at every corner, and sampler_hold: pedestal spread 0.21, 0.32 and
       0.53 mV over the swing.

Cases from a second reading
---------------------------

Three more cases were found by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The ramp starts through the hit pin, clock gate, hit flop and output gate, and stops through
       the clock tree, stop flop and output gate. One LSB is about one gate delay, so a routed stop
       path 0.4 ns longer than the start path shifts every range A code by 4 and every range B
       code by 2, and no row sees it.
     - ramp_on is formed inside bustac by the ramp_gate leaf of kit cells (R15 to R17): two equal
       flops behind equal clock buffers, one NOR and one buffer, so neither edge passes the routed
       logic, and every whole-circuit testbench simulates both paths on transistors.
     - ramp_gate (start-to-stop skew -1.4, -2.9 and +0.3 ps at tt, ss_cold and ff_hot into the
       core's load), and the skew from the pins in conversion (skew_ps) at every corner.
   * - 2
     - After an idle range change the next hit was converted in the old range and marked valid,
       because range_q was latched only at the next re-arm.
     - The logic synchronises range_b, refuses hits (busy high) as soon as it differs from
       range_q, starts a refresh at once to latch it, and then refuses hits for 1024 cycles while
       the bias settles.
     - The logic testbench: a hit three cycles after the change and a hit during the blanking are
       both refused, and range_q follows at the refresh.
   * - 3
     - The bin-width and linearity testbenches left out the comparator that loads v0, so a
       mismatch sample could pass bin_width_a while the loaded circuit fails.
     - bin_a, bin_b and ramp_linearity instantiate the whole bustac cell (bias, core and
       comparator), clock the comparator from one cycle into every rundown as in a conversion,
       and read v0 - vref at the clock edges.
     - bin_a, bin_b and ramp_linearity at every corner.

Review of the changes after the first circuit
---------------------------------------------

The changes that the first circuit forced were reviewed once more against the plan. R15 to R17
belong to the start and stop edges, which the ramp_gate leaf of kit cells inside bustac now forms.
Their figures are from `signoff sim` runs of commit ce5a369 with the extracted core, and
vref_memory ran with the hit times of the commit that follows it. conversion and conversion_b
at tt gave the same figures again with the logic of commit 05493bc.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - fatal
     - With stop_en high only around the stop edge, the stop flop samples 0 at c1 while the hit
       flop is still set, so ramp_on rises again and C0 tracks 18.75 ns of extra ramp.
     - stop_en stays high until hit_clear_n has cleared the hit flop, and falls at least one
       cycle before hit_clear_n rises.
     - The logic testbench around the model, whose ramp gate holds the hit and stop flops:
       ramp_on stays low from the stop edge to re-arm, stop_en falls only once the hit flop is
       clear and at least one cycle before hit_clear_n rises. conversion at tt, ss_cold and
       ff_hot, conversion_b at tt and vref_memory at ss_cold, on the ramp_gate leaf: each stops
       with an error when a ramp does not start on its hit or ends on another clk160 edge than the
       intended one, or when ramp_on rises after the last ramp, and ramp_on stayed under 0.5 mV
       after the last ramp in every run. stop_en reaches the stop flop 142 to 150 ps after the
       clk160 edge that samples it (hold_ps), with the logic's outputs delayed by a kit flop's
       least clock-to-output delay.
   * - R16
     - serious
     - A hit flop with D = hit_en clocks in 0 on a second detector edge 4 ns after the arm edge,
       so a 9.25 ns ramp lasts 7.0 ns and a wrong code comes out valid.
     - D tied high, and hits refused by holding hit_clear_n low.
     - The second-edge cases of the logic testbench around the model (a second detector edge 4.0
       to 5.5 ns after the hit leaves the code). conversion at tt and ss_cold, on the ramp_gate
       leaf: a second detector edge 4 ns after the arm edge of hit 2, inside its 12.55 ns ramp,
       leaves ramp_on high (at least 1.199 V of 1.2 V at tt), and hit 2 reads 79 at tt (78 at
       ss_cold) with the same error as hit 3, which has no second edge.
   * - R17
     - serious
     - hit_q reaches the arm flop 0.45 to 0.8 ns after the hit, so a hit just before its arm
       edge takes the next stop edge and the conversion bench's first and last hits lose the
       gain error.
     - The delay budgeted in the T span and the count, test hits at least 1.5 ns from an arm
       edge, whole-circuit bin widths over at least 100 codes.
     - ramp_gate at three corners: the hit reaches hit_q after 355, 570 and 247 ps (tt, ss_cold,
       ff_hot), and the start and stop paths differ by -1.4, -2.9 and +0.3 ps into the core's
       load. conversion: hits at the centres of codes 31 and 80, each at least 1.5 ns from an arm
       edge, and a full-scale hit at the centre of code 140, 0.34 ns after an arm edge, whose
       hit_q reaches the arm flop only after that edge, so it cannot be armed early. The two rules
       of the fix cannot both hold in range A, where 1.5 ns on each side of an arm edge leave 97
       codes, so the full-scale hit keeps the 100 codes (109) and the distance is kept before every
       arm edge, where the hazard lies. At tt the hits read 31, 79 and 139 (1.01 LSB,
       conversion_lsb 98.55 ps, 1237 ns), at ss_cold 30, 78 and 139 (2.02 LSB, 97.65 ps), judged
       against T from the hit pin to the clk160 pin (runs of commit 786e534). The skew from
       the pins to ramp_on was -3.0, -9.6 and -2.0 ps at tt, ss_cold and ff_hot (skew_ps) with the
       earlier hits. conversion_b places its hits at codes 24 and 141 (full scale, 0.49 ns after
       an arm edge) and reads 25 and 141 at tt (1268 ns).
   * - R18
     - serious
     - An RC filter on vref with a corner well below 1 / 1.2 us takes 14 us or more to settle
       from power-up, while range A arms 16 cycles after reset.
     - The filter ahead of the vref follower has a time constant of at most 0.6 us, and rst_n is
       held low for the start-up time after the supplies and iref are stable.
     - startup at every corner (row startup_time), from vdd = 0 with the supplies and iref
       ramped over 1 us.
   * - R19
     - serious
     - conversion_b spent 73% of its run in the 1024-cycle blanking that follows power-up into
       range B, so no 5 minute budget could hold.
     - range_q follows range_b while rst_n is low, so a range B testbench starts settled in
       range B, and the blanking applies to a change after reset.
     - conversion_b (hits right after the reset), the logic testbench (range_q follows range_b
       in reset, blanking after a change), and the bench times in the README.

Repairs after the first circuit
-------------------------------

The first circuit's netlists and figures were read once more after it converted at tt. Each case
below was found there, and its fix is in the design. The figures are schematic figures from
`signoff sim` runs of signoff/bustac.toml at the corner named, one testbench and corner a run,
unless the core is named as extracted. The rows in the last column are also judged at every
corner by the CI run that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 16 9 30 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - vref was 2 uA of mirrored current through 280 kOhm of rppd with almost no filtering, so
       its noise (552 uV rms above 50 kHz at tt) made 40 ps of a 67 ps estimate.
     - serious
     - The generator runs at 4 uA through half the resistance, and an rppd and seven MIM units
       (about 0.56 us) filter it ahead of the follower. vref's noise above 50 kHz is 205 uV rms
       at tt, 162 uV at ss_cold and 201 uV at ff_hot, still above the plan's 100 uV, because
       the mirror devices of the generator dominate.
     - noise (vref_uv, vref_ps) at every corner, and startup for the filter's settling.
   * - The preamplifier's tail came from a PMOS with its gate on vss, so its current followed
       no reference.
     - serious
     - The tail is six 0.5 uA units on vbnp, a new line of the bias tree, 3 uA in all. A 6 uA
       tail halved the comparator noise but left the latch inputs too low at ss_cold.
     - comparator at every corner, noise (comparator_ps 20.7 ps at tt).
   * - A 17 fF trim beside CF centred the gain against about 90 fF on v0 that is not MIM.
     - minor
     - Not reduced. The preamplifier's input pair is unchanged, and the gain was re-centred once
       on the extracted core with a 3.65 um trim (about 20 fF): bin_a gives 97.71 ps at tt
       without mismatch.
     - bin_a and conversion_lsb at every corner, on the extracted core.
   * - The first conversion after the start read 17 for 18 at tt and 21 for 18 at ss_cold,
       because C0 floated from the operating point until the first re-arm, 37 ns before the
       hit.
     - serious
     - The logic holds smp high while rst_n is low, so C0 tracks vout through the reset.
       vref_memory runs the shortest hit first and again after a short one, which separates a
       start-up error from a short-ramp error.
     - conversion_error_corners (a row of the project's own, at most 2 LSB at every corner) and
       vref_memory at ss_cold.
   * - The whole-circuit testbenches reached their operating point only through ngspice's
       transient fallback, because the logic's outputs are low before Icarus has run.
     - serious
     - A power-on pulse of the testbench gives rst_tac, smp and range_q their reset levels in the
       logic's digital domain until Icarus has run. A node shunt stays, because nodes between two
       off devices in stacked gates are defined only by subthreshold leakage at -40 C, but at
       100 GOhm instead of 1 TOhm, which had kept gmin stepping from converging at tt. gmin
       stepping now converges at every corner, and the shunt leaks about 5 pA from v0 against the
       250 nA restore current.
     - conversion, conversion_b and vref_memory at their corners, with no transient fallback in
       signoff's notes.
   * - The gain-boost amplifier of the integrator's cascode is a feedback loop of its own, and
       no run showed it stable.
     - serious
     - None needed. Its loop, cut at the cascode gate by double injection, has 70.6 to 71.0 deg
       at the three corners, and the ramp slope settles within 0.5% in 14 to 17 ns.
     - boost_loop (row boost_stability, at least 60 deg at every corner).
   * - The comparator latch was cleared by a node leaking through off-state NMOS onto a small
       MIM, a time constant that moves tenfold over process and temperature.
     - serious
     - One 0.5 uA unit on vbnp discharges a 3.7 um MIM, so the clear follows iref. It clears
       24 to 29 ns after the last clock, with 17.6 ns or more of margin against a clear between
       two evaluations and 101 ns or more against the next c7, at the three corners and at
       three of the four crossed corners (the fourth was not run to its end).
     - comparator (clear_ns, hold_margin_ns, clear_margin_ns) in the block configuration and in
       benches/crossed.toml.
   * - headroom_mv mixed the steering switches, which may sit in triode, with the sources and
       cascodes, which must not.
     - minor
     - headroom prints the least margin of the sources and cascodes (headroom_mv) and the
       steering devices apart (steering_margin_mv), on the core's schematic leaves, because the
       extracted core has no device to probe. The cascodes then showed 10 mV at ss_cold, because
       vbpc followed a resistor drop and not the sources' Vdsat. vbpc now comes from a unit-source
       replica in triode under four replica cascodes: the sources keep 80, 68 and 90 mV and the
       cascodes at least 101 mV at tt, ss_cold and ff_hot (schematic leaves, clean-clone run of
       4f4ce94).
     - headroom (row source_headroom, at least 50 mV at every corner).
   * - A CF reset draws CF times the last ramp's amplitude from vref, so a conversion could
       depend on the one before it.
     - serious
     - Shown by simulation: the shortest hit after a full-scale hit against the same hit after a
       short one, from the restore time.
     - vref_memory at ss_cold (row vref_memory, at most 0.25 LSB).
   * - A whole-circuit testbench took 9.5 to 18 minutes and CI 42 minutes on 8 cores.
     - serious
     - range_q follows range_b in reset (R19). conversion_b and
       vref_memory take ngspice's default truncation tolerance in place of the 1 that XSPICE
       devices impose (41% fewer iterations). The conversion testbench takes 2, because larger
       tolerances leave every ramp 0.8 LSB high. Cheaper steps for bin_a and bin_b stopped single
       mismatch samples, and KLU and fewer saved vectors saved nothing (Simulation time).
     - The CI times in the README.

Review of the model plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - serious
     - 65,536 independent uniform arrivals over the 128 codes of range A (6.25 + d to 18.75 + d ns)
       leave an ideal quantiser with 0.11 LSB of DNL and -0.47 LSB of INL from counting statistics
       alone (seed 1), so inl_a would pass or fail on the seed rather than on the circuit. The first
       estimate took 192 codes, counting the window from T = 0, and read 0.17 and -0.72 LSB.
     - Stratified arrivals, one uniform draw inside each of 65,536 equal slots of the arm period
       (12.5 ns in range A, 25 ns in range B) with seed 1, so the hit phase against the arm edge is
       uniform. The ideal model fills codes 21 to 147 (range A) and 19 to 145 (range B) in whole.
       DNL and INL are taken over every code between the lowest and the highest code that holds an
       arrival, those two excluded, because the gain and the offset place the ends of the span and
       the end codes are covered only in part. A span of fewer than 100 such codes fails.
     - tests/test_model_floor.py runs the testbench top on 8,192 of these arrivals. The ideal model
       reads 0 LSB of DNL and INL in both ranges, because each code then holds exactly 64 slots,
       and a model whose gain is 1% high reads -0.0215 LSB of DNL and -0.0165 LSB of INL in range
       A. With all 65,536 arrivals a code holds about 512 of them, so the floor is about 0.002 LSB
       (one count), which is the DNL that the model testbench reads at tt. tests/test_linearity.py
       keeps the quantiser cases (test_stratified_arrivals_leave_a_low_floor and
       test_independent_arrivals_leave_a_counting_floor).

Review of the logic for the ramp gate
-------------------------------------

bustac_ctrl was reworked for the ramp gate (hit_q in, hit_clear_n and stop_en out, the refresh
decided from the arm flop) and reviewed once more while its testbench around the model was
built. Each case below failed in that testbench or in the flow, and its fix is in the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - serious
     - A conversion without a decision counted to 212, so after a 37.95 ns range B ramp it ended
       1406.7 ns after the hit.
     - The count ends at 210 whether or not a decision came, 6.25 ns inside the 1.4 us after the
       longest range B ramp.
     - The saturation cases of the logic testbench, in both ranges after the longest ramp.
   * - R22
     - serious
     - A range request refused hits only at the refresh decision after the next arm edge. Changed
       from range B to A at clk40 phase 0 or 3, a hit three cycles later, with busy high, was
       converted in range B with valid high (case 2 of the second reading).
     - A range request refuses at the arm edge, and the arm flop takes no hit at that edge.
     - The idle range changes of the logic testbench at every clk80 and clk40 phase, in both
       directions.
   * - R23
     - serious
     - hit_q passed three gates into the arm flop after synthesis (0.43 ns and a 0.19 ns setup
       time at the flow's slow corner). That delay adds to the hit delay in every code, and no
       testbench sees it, since the whole-circuit testbenches run the logic as RTL.
     - The arm flop takes hit_q through one AND-OR gate (0.38 ns and 0.20 ns), and the flow's
       constraints hold the path to 1 ns. In range B the 0.58 ns add 3 counts to the longest
       count.
     - flow (the hit_q path has 0.41 ns of slack against its 1 ns bound). conversion_b at tt
       (run of commit 786e534, full-scale hit 0.49 ns after an arm edge): 37.01 ns reads code
       141, so N = 190, and the conversion ends 1268 ns after the hit. With the 3 counts of the
       hit path and the 4 LSB of the conversion_b mismatch run, N reaches about 197 against the
       210 at which the count ends, and the conversion about 1312 ns against 1400.

Review of the built circuit
---------------------------

A reading of the built circuit's netlists, testbenches and the waveforms of the clean-clone run
of 8ecb8e1 found four testbenches that took their figures elsewhere than their rows say. Each is
repaired in its testbench, and the runs named below cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R24
     - serious
     - ramp_linearity and the model's curvature read v0 - vref at thold, where smp only starts
       to fall at its source. In the bin_a waveforms at tt, v0 moved by -1.2 mV after a 6.5 ns
       ramp and by -2.55 mV after an 18.5 ns ramp between thold and 1.65 ns after rd, a hold step
       that neither ramp_nonlinearity nor the curvature saw.
     - Each held level is read on the ramp's own restore, 4 to 5.75 ns after rd (the sampler's
       drivers settle 2 ns after rd at tt and 4 ns at ss_cold), before the first comparator clock,
       and taken back along that line to rd, where the count starts. The model's transistor bin
       width is the secant of its shortest and longest held ramp in one rundown.
     - ramp_linearity and the model at every corner (ramp_nonlinearity, inl_a, model_agreement).
       The hold step at tt (doc/hold_step.rst, `make hold-step` at 1a253b9, extracted core with
       the track gate) is -1.81 LSB at 6.5 ns and -2.89 LSB at 18.5 ns, and the held levels lie
       within 0.034 LSB of their best line. In the clean-clone run of 108053b (C0 tracking through
       every reset) ramp_nonlinearity read 0.034, 0.039 and 0.081 LSB at tt, ss_cold and ff_hot,
       inl_a 0.066, 0.130 and 0.114 LSB, and model_agreement 0.58, 0.79 and 1.01%.
   * - R25
     - serious
     - noise took the fast source over 12.5 ns and the slow one over 800 ns, the middle of the
       range, and the slope from one bare MIM unit.
     - Every part is taken at full scale, a ramp of 19.9 ns (18.75 ns and the longest hit delay
       of the ramp gate and the logic path, 1.15 ns) and its restore of 64 times that, with the
       slope from CF measured with its trim and the capacitance on vin. The arrival time is
       printed beside jitter_ps.
     - noise at every corner: 45.6, 39.2 and 50.2 ps at tt, ss_cold and ff_hot in the clean-clone
       run of 108053b (schematic leaves, arrival_ns 19.9), against 40.2, 33.8 and 45.0 ps at
       mid-scale. The stretch row stays missed.
   * - R26
     - moderate
     - tac_loop and noise hung C0 straight on vout, without the sampler's switches, and vin
       carried no ramp source.
     - tac_loop, boost_loop and noise load vin with the ramp source leaf and vout with the
       sampler leaf (top switch closed in track, with the comparator's input on v0), and the loop
       testbenches add a state with the ramp running.
     - tac_stability 82.85, 78.64 and 85.60 deg and boost_stability 72.41, 71.03 and 72.19 deg
       at tt, ss_cold and ff_hot in the clean-clone run of 108053b (schematic leaves, the sampler
       closed in the reset state as the track gate closes it).
   * - R27
     - moderate
     - headroom probed only the sources, cascodes and steering devices, while the crossed
       corners put the integrator's input device 71 mV into triode.
     - The integrator's input, cascode, load and load cascode join the scan over the ramps, the
       hold and the rundown, as integrator_headroom (at least 50 mV, every corner). The vbnc tap
       and the load cascode leg were moved in the bias tree. The input device and the cascode
       need about 0.33 V under the lowest vout at ff_hot and have 0.29 V, and the input drain dips
       a further 30 to 40 mV at each hit. A raised operating point (wider input and cascode, a
       faster boost tail, vref rising with temperature, branch headroom2) met the row in
       `signoff sim` runs but moved conversion and the model at ff_hot, so it was not kept and
       the row is missed.
     - headroom at every corner: integrator_headroom -18.2, -6.9 and -52.1 mV at tt, ss_cold and
       ff_hot in the clean-clone run of 108053b (schematic leaves), listed in signoff/pending. The
       crossed corners were run again with the block testbenches on the bias tree
       (doc/crossed_corners.rst).

The findings R28 to R32 concern buffered mode, the second TAC and calibration, which are not
built yet. Their testbenches (pair, isolation, tac_match and the logic cases of buffered mode)
will cover them when that work lands.
