Simulation time
===============

A whole-circuit testbench spends about 90% of its time in the matrix load, where ngspice
evaluates the PSP models of every transistor at every Newton iteration. The cost of a testbench
therefore follows the number of Newton iterations, that is its time points, and the linear solver
hardly matters. The figures below are from runs of the extracted core at tt, ngspice 45 on one
thread, made by hand on 2026-12-20 from the decks that `signoff sim` wrote at commits 227b02a
(profile and options) and 5d53fa6 to 54627af (tolerance), all with the bias tree before its
cascode bias was changed, with `rusage all` after the transient or a count of the written time
points. The vref_memory shift at ss_cold was 0.16 LSB with trtol 1 (clean-clone run of dcab0a0)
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
agrees within 0.5 ns (0.08 LSB). The conversion testbench, whose codes are absolute, therefore runs
with xtrtol 2. The testbenches whose figures are differences of restores (bin_a, bin_b,
ramp_linearity, vref_memory) keep trtol 7, and conversion_b, whose row is the conversion time,
keeps xtrtol 7.

Earlier findings: steps of at most 0.3 ns made the conversion testbench pass the ff_hot rundown
that had stopped with 'timestep too small' 334 ns in, and KLU saves nothing, since the solver
takes 5% of a run. KLU is not used.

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
