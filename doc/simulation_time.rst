Simulation time
===============

A whole-circuit testbench spends about 90% of its time in the matrix load, where ngspice
evaluates the PSP models of every transistor at every Newton iteration. The cost of a testbench
therefore follows the number of Newton iterations, that is its time points, and the linear solver
hardly matters. The figures of the first three sections are from runs of the extracted core at
tt, ngspice 45 on one thread, made by hand on 2026-12-20 from the decks that `signoff sim` wrote at
commits 227b02a (profile and options) and 5d53fa6 to 54627af (tolerance), all with the bias tree
before its cascode bias was changed, with `rusage all` after the transient or a count of the
written time points. The later sections name their own runs. The vref_memory shift at ss_cold was 0.16 LSB with trtol 1 (clean-clone run of dcab0a0)
and 0.19 LSB with 7 (clean-clone run of 4f4ce94).

Profile
-------

bin_a, one ramp of 18.5 ns and its whole restore (1.45 us simulated), gear, steps of at most
0.3 ns: 11,467 accepted and 977 rejected time points, 45,232 Newton iterations, 85 s, of which
76 s in the matrix load, 5.2 s in the factor and 1.3 s in the solve; 931 equations. In the
restore a 6.25 ns clock cycle takes 54 time points: about 40 of them fall in the 600 ps after the
two clock edges (the breakpoints of the clock source, the kit buffer and the comparator's
regeneration), and about 14 at the step limit of 0.3 ns between the edges.

conversion, three hits (3.45 us simulated), gear, steps of at most 0.3 ns: with the truncation
tolerance of 1 that ngspice sets whenever XSPICE devices are present, 62,609 accepted and 15,977
rejected time points and 275,629 iterations; with its default of 7 restored (`set xtrtol=7`),
36,645, 5,505 and 161,997, 41% fewer iterations.

Eight copies of the bin_a run at once on the 8 cores took 95 to 106 s each against 87 s alone, so
running in parallel costs about 15% of CPU time.

Options
-------

Each option was checked against the figures of the same testbench at tt, on the extracted core.

bin_a, both ramps (time points written, and the bin width):

================================== ============= ================ ======================================
option                             time points   bin width (ps)   effect
================================== ============= ================ ======================================
gear, steps of at most 0.3 ns      15,930        97.695           kept
gear, steps of at most 1 ns        13,009        97.710           +0.015%; one sample of 30 stopped
trap, steps of at most 0.3 ns      13,992        97.715           +0.02%; 1 of 10 at ff_hot stopped
trap, steps of at most 1 ns        10,843        97.694           one sample of 30 stopped
clock source edges of 400 ps       13,326        none             'timestep too small' at iref
clock from a sine source           8,014         none             the first rundown stopped early
clock as a tanh of a cosine        not counted   97.691           4.6% more CPU time (213 s against 204 s)
================================== ============= ================ ======================================

The tanh clock has no breakpoints, with 100 ps edges into the same kit buffer. It ran beside the
pulse source, both at tt without mismatch on the extracted core at commit 8ecb8e1 while about six
other runs shared the machine, and took more CPU time, so the time points of a rundown come from
the kit buffer and the comparator's regeneration rather than from the source's breakpoints.

With trap and steps of up to 1 ns, all 10 mismatch samples converged at ff_hot and at ss_cold,
but in a whole `signoff run` one of the 30 samples (tt, sample 2) stopped with 'timestep too
small' at node rst 3 ns before the first ramp's decision. With gear and steps of up to 1 ns, tt
sample 3 stopped the same way at node iref 312 ns into the run. KLU and a stricter pivot did not
let either run. A rerun inside the testbench with a safer setting cannot stand, because signoff
fails a run whose log holds a stopped transient, and because gear and trap leave the restores 3 to
4 ns apart (next section), so mixing them within one bin width is wrong (97.02 ps against 97.56 ps
for that sample). bin_a and bin_b therefore keep gear with steps of up to 0.3 ns, which ran all 30
samples of bin_a with the present bias tree (95.89 to 99.35 ps).

conversion (accepted time points, iterations, codes of the three hits, ideal 18, 80, 142):

================================== ============ ============ ==================
option                             points       iterations   codes
================================== ============ ============ ==================
trtol 1 (XSPICE default), gear     62,609       275,629      18, 80, 141
xtrtol 7, gear                     36,645       161,997      19, 80, 141
xtrtol 7, trap                     31,538       153,608      19, 81, 142
xtrtol 7, trap, 1 ns steps         29,445       150,062      18, 81, 142
KLU (.option klu), trtol 1         830 s against 849 s       none
================================== ============ ============ ==================

The three hits of the conversion testbench lie 0.05, 0.05 and 0.04 LSB above a code edge, so a
ramp that changes by 5 ps moves a code. The logic forms ramp_on from the hit and the clock as
the XSPICE bridge sees them, and the bridge reports a crossing at the first time point after it:
with trtol 1 the ramp_on pulses came out 4.5, 4.0 and 7.0 ps longer than the stimulus, and with
xtrtol 7 5.4, 5.6 and 12 ps shorter, so the codes of hits at a code edge move between the two
settings. This error of the bridge stays under 0.13 LSB either way. ramp_on is now formed on
transistors from the hit and clock pins by the ramp_gate leaf, so the bridge no longer times the
ramp. A larger error of xtrtol 7, about 0.8 LSB on every ramp, is in the next section, and it
decides the setting of the conversion testbench. trap saved only a further 5% of iterations in the
whole-circuit testbenches.

Tolerance
---------

The bin-width testbenches take the difference of two restores, but the whole-circuit conversion
reads absolute codes, so an offset common to every restore matters there. The first ramp of bin_a
(6.5 ns, nominal tt, extracted core, gear unless named) restored in:

========================================== ==================
setting                                    restore (ns)
========================================== ==================
reltol 1e-4, 0.1 ns steps                  411.58
reltol 1e-4, 0.3 ns steps                  411.31
reltol 1e-4, 1 ns steps                    411.07
reltol 1e-4, 0.1 ns steps, trap            411.51
reltol 1e-3, trtol 1, 0.3 ns steps         411.76
reltol 1e-3, trtol 2, 0.3 ns steps         411.65
reltol 1e-3, trtol 3, 0.3 ns steps         412.18
reltol 1e-3, trtol 4, 0.3 ns steps         414.39
reltol 1e-3, trtol 7, 0.3 ns steps         416.63
reltol 1e-3, trtol 7, 0.1 ns steps         416.62
reltol 1e-3, trtol 7, 1 ns steps           415.55
reltol 1e-3, trtol 7, 0.3 ns steps, trap   419.37
reltol 1e-3, trtol 7, 1 ns steps, trap     418.91
reltol 1e-3, vntol 1e-7                    416.60
reltol 1e-3, abstol 1e-14                  416.60
========================================== ==================

The truncation tolerance sets it. With trtol 7, ngspice's default without XSPICE devices, the ramp
ends about 1 mV high on v0 (1.3% of the 6.5 ns ramp), an error made at the ramp's fast edges and
the same for every ramp, so the restore ends 4 to 8 ns (0.7 to 1.2 LSB) late while the bin width
of two ramps agrees to 0.02% between settings (97.711 ps with gear and trtol 1, 97.694 ps with
trap, 1 ns steps and trtol 7). With trtol 2 or less, or reltol 1e-4, the restore
agrees within 0.5 ns (0.08 LSB). The conversion testbench, whose codes are absolute, therefore
keeps xtrtol 2 wherever the held level is formed (next section). The testbenches whose figures are
differences of restores (bin_a, bin_b, ramp_linearity, vref_memory) keep trtol 7, and
conversion_b, whose row is the conversion time, keeps xtrtol 7.

Earlier findings: steps of at most 0.3 ns made the conversion testbench pass the ff_hot rundown
that had stopped with 'timestep too small' 334 ns in, and KLU saves nothing, since the solver
takes 5% of a run. KLU is not used.

Windowed tolerance
------------------

ngspice takes a changed xtrtol at the next resume of a paused transient, so the conversion
testbench pauses its run with `stop when` and sets the tolerance for each stretch. The held level
is formed by the reset after the previous decision, the idle before the hit, the ramp and the hold,
and these keep xtrtol 2. Each count, from two clk_cmp cycles after rd to the comparator's decision,
runs at 7, because the restore's slope does not move with the tolerance. A first window that kept 2
only from 2 ns before each hit to the count left every start level 0.11 to 0.12 mV (0.1 LSB) low,
because the reset and the idle had run at 7, and the full-scale ramp a further 0.18 mV low.

The runs below are hand copies of the `signoff sim` deck of a698be1 (extracted core, no mismatch,
one thread each, two or three at once on the shared machine), with v0, vref and clk_cmp saved. The
restore is read as in bin_a, at v0's crossing of vref at the clock edges, from rd.

======= ======================= ================ ======= ========================== =========== ========
corner  tolerance               iterations       CPU (s) restores (ns)              codes       power_uw
======= ======================= ================ ======= ========================== =========== ========
tt      2 throughout            243,019          1012    492.015, 799.951, 1174.820 31, 80, 140 104.22
tt      7 in the counts         189,686 (-21.9%) 877     492.015, 799.949, 1174.818 31, 80, 140 104.10
tt      2 only around each ramp 178,377 (-26.6%) 713     492.643, 800.545, 1176.350 31, 80, 140 104.09
ss_cold 2 throughout            224,136          1030    484.802, 796.658, 1176.266 30, 80, 140 87.53
ss_cold 7 in the counts         180,302 (-19.6%) 812     484.800, 796.651, 1176.258 30, 80, 140 87.49
ff_hot  2 throughout            247,298          1136    499.958, 805.654, 1178.023 32, 81, 141 121.47
ff_hot  7 in the counts         180,766 (-26.9%) 841     499.952, 805.629, 1178.000 32, 81, 141 121.29
======= ======================= ================ ======= ========================== =========== ========

The codes, the conversion time (1243.43, 1243.44 and 1249.68 ns) and the bin width from the codes
(97.6413, 96.7627 and 97.6679 ps) are the same in every pair, and the restores agree within
0.025 ns (0.004 LSB). The supply charge is integrated over the time points of i(vdd), so the
coarser points of the counts move power_uw by 0.05% to 0.15%, against 46 uW of margin at tt. The
pauses print a warning that a stop in the past sets no breakpoint, which is expected, since the
decision stop is set after its start time has passed.

The deck with the counts at 7 was committed as d70e67c, and `signoff sim` of it ran conversion at
the three corners, two at a time, while the machine stood at a load average of 12 to 14. Every row
was met with the figures of the hand runs above (power_uw 104.095, 87.494 and 121.286 at tt,
ss_cold and ff_hot), and the three runs took 43.0 minutes of CPU time in all, against 53.0 minutes
for the three runs of the present deck in the table (16.9, 17.2 and 18.9 minutes) and 42.2 minutes
for the hand runs of the new one. At the rate of the clean-clone run of 95020a3 this removes about
10 of conversion's 48.2 run-minutes, so the whole CI run stays over both of its budgets.

Step profile at a698be1
-----------------------

bin_a, tt, mismatch sample 1, a hand copy of the `signoff sim` deck with `rusage all` after each
transient (lsb_ps 97.2514, the value of the clean-clone run):

================================ ============= =============
figure                           6.5 ns ramp   18.5 ns ramp
================================ ============= =============
accepted time points             4,686         11,265
rejected time points             277           705
Newton iterations                17,033        42,223
transient CPU time (s)           44.2          99.9
matrix load (s)                  38.9          87.6
factor, solve and truncation (s) 2.9, 0.7, 1.3 6.8, 1.5, 2.7
clocked cycles                   74            198
time points a clock cycle        52.7          52.7
================================ ============= =============

The load, that is the PSP evaluation, takes 88% of the transient, and output, breakpoints and the
control script together about 1%, so saving fewer vectors cannot pay. A clock cycle of the restore
holds about 13 time points at the 0.3 ns limit and about 40 near the two clock edges. The rising
edge starts with four steps inside the source's 100 ps edge (10, 20, 40 and 30 ps, set by its
breakpoints), restarts at 4.5 ps when the edge ends, and then runs at about 30 ps for 200 ps while
the kit buffer switches and the StrongARM regenerates, about 20 points in 1.35 ns. The falling
edge takes about 20 points in 1.05 ns, while the comparator's reset kicks v0 by 0.2 mV and the kick
settles. A point at the step limit takes about 1.2 Newton iterations, so the edges hold about 90%
of the iterations. The time per iteration varied from 2.3 to 3.2 ms with the other work on the
machine (load average 1 to 14), so the iteration counts are the measure below, and CPU times are
given as run.

Options at three corners
------------------------

Each option was run on a copy of the same bin_a deck at mismatch sample 1 of the corner, against
the present deck, whose lsb_ps equals the clean-clone run of 95020a3 at every corner. A cut must
keep lsb_ps within 0.02% at every corner and run every ff_hot sample.

========================= ======= ================= ============ ======= =============================
option                    corner  iterations        CPU (s)      lsb_ps  outcome
========================= ======= ================= ============ ======= =============================
present deck              tt      59,256            148          97.2514
present deck              ss_cold 62,294            148          96.4152
present deck              ff_hot  64,144            180          98.0219
steps of at most 1 ns     tt      55,579 (-6.2%)    163          97.2606 +0.009%
steps of at most 1 ns     ff_hot  59,678 (-7.0%)    186          97.9799 -0.043%, not kept
no step limit (20 ns)     tt      54,422 (-8.2%)    152          97.421  +0.17%, not kept
chgtol 1e-13              tt      49,065 (-17%)     140          97.2471 -0.004%
chgtol 1e-13              ss_cold 53,262 (-14.5%)   159          96.401  -0.015%
chgtol 1e-13              ff_hot  stopped           88           none    'timestep too small' at iref
chgtol 1e-13, itl4 40     ff_hot  stopped           94           none    the same, at the same instant
chgtol 1e-13, rshunt 1e11 ff_hot  stopped           84           none    the same, at the same instant
chgtol 3e-14              ff_hot  53,490 (-16.6%)   139          97.9993 -0.023%, not kept
chgtol 1e-12              tt      44,336 (-25%)     108          none    early decisions, not kept
trtol 20                  ff_hot  stopped           176          none    'timestep too small' at iref
abstol 1e-10              tt      59,227            164          97.2517 no saving
clock from a B source     tt      +18% (first ramp) not finished none    edges stepped over, not kept
========================= ======= ================= ============ ======= =============================

chgtol raises the floor of the charge tolerance, which governs every small device charge, and
removes nearly all rejected points (982 to 7 at tt). The ff_hot runs with chgtol 1e-13 stopped
600 ns into the long ramp's run, at a rising clock edge, with 'timestep too small' at iref. A larger
iteration limit and a 100 GOhm shunt stopped at the same instant, so the Newton limit is not the
cause, which was not traced further. With chgtol 1e-12 the comparator decided about 100 ns early
in both rundowns while v0 was still below vref, so the tolerance then reached the comparator
itself. The trtol 20 run stopped at iref 1.41 us in, after the crossing (97.989 ps, -0.034%). The B
source drew the same trapezoid as the pulse source without breakpoints, and ngspice then took the
kit buffer's edge in one 136 ps step with 7 iterations a point, so the breakpoints are cheaper than
their absence here. Every option that saved iterations moved the ff_hot figure by 0.02% to 0.04%
or stopped there, so bin_a keeps gear, trtol 7, ngspice's default charge tolerance and steps of up
to 0.3 ns, and so does bin_b, whose deck differs only in its range and ramps.

Other testbenches
-----------------

conversion_b and vref_memory already run at xtrtol 7 throughout, and history, ramp_linearity and
bin_b at trtol 7, so a window has nothing to give them, and their remaining options are those of
bin_a. vref_memory runs only at ss_cold, where chgtol 1e-13 had run bin_a, so it was tried there on
hand copies of the `signoff sim` deck of a698be1 (extracted core, one thread each):

================ ================== ======= =============== ==============
option           iterations         CPU (s) codes           shift_lsb
================ ================== ======= =============== ==============
present deck     176,040            750     30, 30, 127, 30 0.020214
chgtol 1e-13     149,768 (-14.9%)   736     22, 22, 120, 22 none
================ ================== ======= =============== ==============

With chgtol 1e-13 the comparator decided 7 to 8 codes early, before v0 reached vref at a clock
edge, so the option was not kept. The whole-circuit testbenches keep their 0.3 ns steps because of
the ff_hot stop recorded in their decks, and history's 2 ns steps were tried before (History
testbench). No other option was run on conversion_b, history, ramp_linearity or bin_b.

ramp_linearity and the model testbench both simulate the same 16 held ramps of 6.5 to 18.5 ns from
one_ramp.inc at every corner, 75 s of each model run and most of each ramp_linearity run. Sharing
them would need a change of the sign-off configuration and of the model testbench, which was not
made here.

Model testbench
---------------

The model testbench takes about 5 minutes of CPU time at each corner (294, 297 and 286 s at tt,
ss_cold and ff_hot in `signoff sim` runs on the branch that built it). Of a run at tt, the 16 held
ramps and their common rundown take 75 s, the transistor bin width from two conversions 69 s, the
comparator's trip 15 s and the operating points and capacitances 9 s. The model with the logic took
63 s in Icarus for each range, almost all of it in bustac_ctrl, at about 4.7 us of CPU time for
each clk cycle over 65,536 conversions, and about 85 s in the clean-clone run of 3cf38a2, whose
whole CI took 32.7 minutes and 160 minutes of CPU time. The testbench top now runs under
Verilator, which builds in about 8 s and runs a range in about 10 s. A test holds the two
simulators to within two counts per code on 4,096 arrivals, one at each edge of a code, where the
draw inside a slot decides the code. The held ramps and the comparator's trip run side by side, one ngspice thread each, and so do
the two ranges of the model. The transistor bin width was taken from two further conversions of
6.5 and 18.5 ns until commit 09f504b. It is now the secant of the shortest and the longest held
ramp in the curvature's own rundown, since each held level is read on its ramp's own restore
(97.72 ps at tt against 97.70 ps from bin_a), which saves those 69 s of CPU time in every model
run and in each of the three reruns of the reference divider fault. The reference
divider fault reruns the testbench at the three corners in the faults check.

History testbench
-----------------

history simulated 10.7 us of bustac without its ramp gate at first: five conversions with their
rundowns (3.4 us of clocked comparator in all) and an idle of about 1000 cycles around one refresh.
In `signoff sim` runs of cb803b7 and 2fee31b on one core of a shared machine it took 7.8, 8.9 and
8.2 minutes at tt, ss_cold and ff_hot, about 0.8 minutes per simulated microsecond, against the
2 minutes a corner aimed at. Steps of up to 2 ns in place of 0.3 ns saved only 25% at ff_hot and
moved the start levels by 0.2 mV, so they were not kept. It now judges each short ramp by the
level that its restore runs from, drops the fifth conversion, and runs the last short ramp only
until that reading, so it simulates 9.3 us with 2.3 us of clocked comparator. In `signoff sim`
runs of 6631b53, three side by side, it took 6.6 minutes at every corner, about 0.7 minutes per
simulated microsecond. The idle of about 1000 cycles at steps of at most 0.3 ns is now half of
its time points.
