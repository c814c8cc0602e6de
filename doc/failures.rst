Design failures
===============

Each entry names a failure seen in simulation or in the layout checks, its cause and the fix taken.
Every figure is a schematic figure at tt unless a corner is named, from the testbench that the
section names.

Integrator (tac)
----------------

From tac_loop and tac_ramp.

Plain cascode gain too low
   A plain NMOS cascode gave 35 to 55 dB, because the short input device has little room below
   vout = 0.30 V. The NMOS cascode is now gain-boosted by a five-transistor PMOS-input amplifier,
   and vbnc sets the input device's drain (about 0.14 V) instead of a cascode gate.

NMOS boost amplifier for the PMOS cascode
   Its tail had to sit above the PMOS cascode gate, so it could not work. It was dropped, because
   the long-channel cascoded load alone gives about 5 MOhm.

Boost amplifier pinned at its tail
   A long PMOS pair with its bulk on its source held the boost output at its tail, because the
   cascode gate had to sit above the tail. A short PMOS pair with its bulk on vdd and a wide,
   low-Vgs cascode fixed it.

Boost amplifier slewing
   With a 0.5 uA tail the boost amplifier slewed during the ramp (the cascode Cgd at 13 mV/ns
   takes about 0.5 uA). The input drain fell 60 mV, vin rose 41 mV and the slope error was -14%.
   The tail is now 2 uA and the cascode narrower.

Load current short
   The load carried about 15% less than its diode density suggests, because its Vsd is lower. It
   was widened to 44u.

vout started above vref
   vout started 6 mV above vref after a reset, because the S1 transmission gate dumped its
   channel charge onto vin. S1 is now NMOS only, with a half-size dummy (1.5 mV left).

Bias tree (bias)
----------------

From bias_op, tac_ramp and headroom.

Master current high
   Narrow NMOS mirror units at a different drain voltage gave 6% more master current. MN1 was
   narrowed to 0.47u.

vref wander after a ramp
   vref moved 2 to 3 mV after every ramp because its leg current came from vbpl, which the
   integrator load disturbs. vref now has its own PMOS mirror (1 uA more).

vref tail after a reset
   vref had a 0.3 mV tail 90 ns after a reset, because the follower gate was pulled through its
   own gate capacitance. A 300 fF unit on the follower gate brought it to 0.08 mV.

vref noise
   vref carried 552 uV rms above 50 kHz (noise, 40 ps of the estimate), because the generator's
   2 uA mirror current through about 280 kOhm of rppd reached the follower gate with only 300 fF
   on it. The generator now runs at 4 uA through half the resistance, and an rppd of about
   100 kOhm with seven MIM units (2.2 pF, about 0.56 us with the generator) filters it ahead of
   the follower. vref now carries 205 uV rms, dominated by the mirror devices MVR, MN6 and MVS.

Fast cascodes at ss_cold
   The fast cascodes kept 10 mV of saturation at ss_cold (headroom), while their sources kept
   159 mV. vbpc sat one cascode Vsg below 1 uA through 660 um of rppd, so the sources' Vsd stayed
   near 0.34 V at every corner and followed the resistor instead of their own Vdsat. The resistor
   is replaced by a unit-source replica (MSR, 1.4u/9u) in triode with its gate on vbpc, under the
   four replica cascodes MCR at the same 1 uA. The sources and the slow source now keep 80, 68 and
   90 mV (tt, ss_cold, ff_hot) and the cascodes at least 101 mV.

Ramp source and sampler
-----------------------

From ramp_source_op and sampler_hold.

Top switch dead zone
   With the PMOS well on vdd the sampler's top switch reached 9.7 kOhm at 0.55 V and 11 kOhm at
   0.65 V at ss_cold, from body effect. It is now NMOS 6u/0.5u with PMOS 12u/0.5u whose well
   sits on vout, at most 1.6 kOhm.

Pedestal spread
   Fast 0.13 um top-switch drivers left v0 160 mV low in hold and the pedestal spread at 0.54 mV,
   because channel charge stayed on the small floating island. Weak l=1u drivers with 1.2 ns
   edges let the charge drain into vout, and the spread fell to 0.21 mV.

Top switch well on v0
   With the well on vout the drain junction is slightly forward-biased in the rundown and the
   restore slope changes by -0.42% at ff_hot. Moving the well to v0 made it -4.9%, so the well
   stays on vout. The layout needs a separate n-well on vout.

Steering headroom
   No steering size keeps 50 mV of saturation at both ss_cold (cascode limit) and ff_hot with
   vin = 0.40 V, because the gate swings to vss. I_F does not depend on it (its cascode stays
   saturated), and the item is listed as open.

Comparator
----------

From comparator, and from bin_a and conversion where named.

Memory in the output latch
   A NAND SR latch driven directly by the StrongARM outputs gave +6.1 mV of systematic offset at
   tt, because a NAND input's load depends on whether its stack conducts. Equal inverters on both
   outputs now feed a NOR latch (0.01 mV).

Unequal reset devices
   Reset devices of different sizes and a weak clock buffer gave -2.8 mV of systematic offset,
   because the previous decision was remembered. Four equal 0.5u reset devices and a buffer twice
   as strong brought it to -0.19 mV.

Kickback on v0
   In the whole circuit the first comparator's 20 um2 StrongARM input pair sat directly on v0 and
   drew a net charge from it on every clock edge (v0 read at the clock edge fell for the first
   three cycles of a rundown) and kicked it by up to 18 mV between edges. The comparator fired
   only with about 45 mV of overdrive, and the first conversion of the whole-circuit testbench
   took 782 ns for a 6.5 ns ramp. A continuous-time preamplifier now sits in front of the latch,
   and v0 rises by 1.16 to 1.23 mV a cycle from the first edge of a rundown.

Preamplifier without cascodes
   The latch's kick on the preamplifier outputs reached v0 through the input pair's Cgd, a 1.2 mV
   spike at every level. NMOS cascodes with their gates on vdd brought it to 0.39 mV at tt.

Gain high by 5.6%
   With the preamplifier's 35 to 55 fF, the top switch and the wire, v0 carries about 90 fF
   besides C0, so the conversion gain was 67.6 instead of 64 (bin_a, tt, 92.4 ps). A 17 fF trim
   unit beside CF centres the gain at tt.

Preamplifier tail without a reference
   The preamplifier tail was set by a PMOS with its gate on vss, so it followed no reference. The
   tail is now six 0.5 uA units on vbnp from the bias tree (3 uA).

Preamplifier tail at 6 uA
   Twelve tail units halved the input noise (136 uV rms at tt), but the triode loads then dropped
   0.4 V, so at ss_cold the latch inputs sat too low and the comparator never fired (comparator),
   and at tt the first conversion after power-up read code 14 for an ideal 18, because the pair
   drew charge from v0 over the first 20 counts of the rundown (conversion). The tail went back to
   3 uA, which leaves 281 uV rms at tt.

Clear timed by leakage
   The latch clear waited for a 45 fF MIM to leak through three long NMOS, whose current moves by
   an order of magnitude over process and temperature. The node is now discharged by one 0.5 uA
   unit on vbnp into a 21 fF MIM, so the clear follows iref (26 ns after the last clock at tt).

Offset spread
   Over 30 mismatch samples at tt the comparator offset has a mean of 0.12 mV and a sigma of
   2.74 mV (comparator_offset), against 1.5 mV in the budget. The share of the preamplifier
   pair and of the 1 um2 latch pair behind it has not been separated yet. These samples took the
   last rise of out on the fine ramp, which can read up to 1.2 mV high, so the recorded page must
   be made again with the first-rise trip. This is open.

Decision near the trip at tt and ff_hot
   With the 3 uA tail on vbnp, out kept toggling over the fine ramp after its first rise at tt,
   ff_hot and ff_low_hot, so the last rise came at the end of the ramp and the step test found
   out already high (comparator, decision_ns = 99). At ss_cold and ss_high_cold it decided in
   1.14 and 0.55 ns. The rundown stops at the first rise, so the toggling after it costs no count,
   but its cause and the decision time at those corners with the first-rise trip are open.

Ramp gate
---------

From ramp_gate, and from bin_a and conversion where named.

Stop flop without a clear
   With its reset tied high, the stop flop's latches had no defined state at the operating point,
   and ramp_gate stopped at ss_cold with 'timestep too small' before the transient began. Both
   flops are now cleared by hit_clear_n. The clear turns the hit flop's Q_N at least two stages
   before the stop flop's Q, so ramp_on stays low through it (0.2 mV at the three corners).

Skew from the core's wire
   The NOR that forms ramp_on first drove the core directly. On the extracted core's ramp_on track
   its rise through two series PMOS slowed more than its fall, so the start came 31 ps after the
   stop at tt (conversion) and bin_a read every ramp 33 ps short. The NOR now drives a kit buffer,
   whose rise and fall are alike, and the leaf's skew into the same load is -1.4, -2.9 and
   +0.3 ps at tt, ss_cold and ff_hot.

Hit refused just after busy falls
   busy falls on the clk edge that raises hit_clear_n, while the hit flop, cleared by
   hit_clear_n, still needs its reset recovery time before a hit edge can set it. A hit in that
   time is refused with busy already low, and one just after it starts its ramp late while its
   code is marked valid. The window was seen in a scratch run of the ramp gate schematic with
   hit and hit_clear_n each driven through a sg13g2_buf_1, which is not committed and has not
   been repeated here. ramp_gate releases hit_clear_n 20.3 ns before its hit, and the logic
   testbench changes busy and hit_clear_n in the same delta, so neither testbench sees the
   window. The circuit and the logic are unchanged, and the datasheet's busy row states the
   window.

Core layout
-----------

From DRC, LVS and extraction of the core (signoff/core.toml), and from bin_a and ramp_linearity
on the extracted core where named.

Metal1 area of narrow devices
   The 0.3u devices of the delay chains came out of the kit's generator with source and drain
   strips of 0.063 um2, under the 0.09 um2 of M1.d. Every strip now gets a 0.3u by 0.45u piece of
   Metal1 on its far side from the gate.

Gate vias against the strips
   With the generator's own gate vias, the gate's Metal2 came within 0.12 um of the drain strip's
   Metal2 on 0.5u devices (M2.b), and its larger Metal1 pad within 0.18 um of the strips on 0.3u
   devices (M1.b). The generator now draws no gate via. Each gate pad gets a Metal1 finger and a
   via 0.35 um beyond the pad.

Via endcap at the row taps
   The Metal2 from a tap via started at the via's centre, so one end had only the via's own
   enclosure (M2.c1). Every stub that starts on a via now covers it by 0.15 um.

Two n-wells too close
   The n-well of the sampler's top switch (on vout) sat 1.4 um from the main n-well of its row,
   under the 1.5 um of NBL.b. The gap is now 4 um.

Trim plate tab
   The top-plate tab of the 3.3u trim unit stood 0.57 um above its plate and left a 0.4 um wide
   spur of TopMetal1 (TM1.a). The tab now stays within the plate.

Gain low from wire coupling
   In the first extracted core the tracks of a channel were sorted by name and every vertical
   spine stood at the left edge, so vin ran beside vout, v0 and the tac plate. Their coupling
   (20.5, 18.8 and 7.9 fF) adds to CF, and the ramp slope fell from 12.8 to 10.2 mV/ns. bin_a at tt
   gave 107.2 ps, over the 105.47 ps limit. Spines now stand near their own terminals, vin, vout,
   v0 and the tac plate are kept apart by a supply track or an empty one, the steering pair sits
   at the integrator's end of its row, and a grounded line separates the plate lines of the
   capacitor array. The coupling of vin fell to 3.3, 2.5 and 3.0 fF, and bin_a at tt gives
   96.6 ps.

Sampled ramp bent by the steering tail
   On the extracted core the 16 sampled ramps of ramp_linearity (tt) stepped from 9.75 to
   9.91 mV per 0.8 ns instead of a steady 10.23, and the error grew from 0.034 to 0.184 LSB. The
   tail of the fast steering pair carried 45 fF of wiring, 23 fF of it to a vdd track beside it,
   and its charge at each switch is drawn from the ramp while the tail settles. With the tail's
   coupling taken out of the extracted netlist, a ramp-only testbench on the core fell from 0.173
   to 0.039 LSB. Both steering tails now have an empty track on each side, the tail carries
   36 fF, the ramp-only testbench gives 0.068 LSB and ramp_linearity 0.079 LSB.

Codes low on the extracted core
   On the extracted core the conversion read 17, 79 and 140 for ideal 18, 80 and 142 at tt
   (2.04 LSB) and 15, 76 and 138 at ss_cold, while bin_a was centred. The sampled ramps of
   ramp_linearity showed why: the intercept of their best line grew from 1.1 LSB on the schematic
   to 6.0 LSB on the extracted core at ss_cold (2.1 to 3.4 LSB at tt), so every ramp came out a
   constant 0.5 ns short. The two steering gates of the ramp source carried about 30 fF of wiring
   each, 16 fF of it between them, and their minimum drivers (0.5 um NMOS, 2 um PMOS stacks)
   slowed the edges that start and stop the ramp. With every capacitor on the two gates taken out
   of the extracted netlist the intercept fell to 2.0 LSB, while separating the two gate tracks
   left 8.7 fF between them and raised it to 7.2 LSB, because the longer tracks carried more
   capacitance to ground. The gate drivers are now 1.5 um NMOS and 4 um PMOS stacks, which bring
   the intercept to 1.8 LSB at ss_cold on the extracted core (two-ramp runs of ramp_linearity's
   deck).

Control logic
-------------

From the logic testbench around the real-number model.

Saturated range B conversion over 1.4 us
   A conversion whose comparator never fired counted on to 212, one count past the last valid
   one, so after a range B ramp of 37.95 ns it ended 1406.7 ns after the hit. The count now ends
   at 210 whether or not a decision came, which leaves 6.25 ns for the hit delay after the longest
   range B ramp.

Hit converted in the old range
   The logic refused a range request at its refresh decision, which follows the arm edge, so a
   hit that came with busy already high but before the arm edge was armed and converted in the
   old range with valid high. Changed from range B to A 1 ns after a clk edge at clk40 phase 0 or
   3, a hit three cycles later was converted in range B. A range request now refuses at the arm
   edge itself, where armed is always low, so the hit flop is cleared before any hit is armed.

Long path from hit_q into the arm flop
   The arm flop's input was written as a branch of the sequencer, so synthesis put hit_q three
   gates ahead of it (0.43 ns and a 0.19 ns setup time at the flow's slow corner, and 0.56 ns once
   a range request was refused at the arm edge), and that delay adds to the hit delay in every
   code. The flop now has its own process with hit_q in a single
   AND-OR term, and hit_q reaches it in 0.38 ns and a 0.20 ns setup time at the slow corner. The
   flow's constraints hold the path to 1 ns.

Testbenches
-----------

Noise testbench stopped at ss_cold
   With the filtered reference and the vbnp leg, the transient of the noise testbench stopped at
   ss_cold with 'timestep too small' at node iref, which carried only the gates of the mirror.
   One MIM unit on iref in the bias tree lets it run.

ramp_linearity stopped at vbnp
   The rundown of ramp_linearity stopped at tt with 'timestep too small' at vbnp, which carried
   only the gates of the preamplifier tail and the clear timer while the comparator clock kicked
   it. One MIM unit on vbnp in the bias tree lets it run and keeps the kick off the tail.

Fine ramp starting above the trip
   The comparator testbench started its fine ramp 0.35 mV below the trip found by the coarse ramp,
   but the preamplifier lags the coarse ramp by about 0.3 mV, so the comparator could already be
   above its trip at the first edge and the offset was read at the start level. The fine ramp now
   starts 0.6 mV below, and the trip is the first rise of out, which must start low. Taking the
   last rise instead read the trip at the end of the ramp at tt and ff_hot, because out toggles
   for a while above the trip there.

Crossing of a noisy node
   The first bin-width benches took the first crossing of v0 through vref, which the kickback
   after each clock edge moved by whole clock periods. The crossing is now interpolated between
   the values of v0 - vref read at the clock edges, as the comparator reads them.

Measures lost between runs
   ngspice drops the save list at reset, and vectors made with let belong to the plot of the last
   analysis. The benches repeat their saves after each reset and carry values across runs in
   control variables.

Measures that reuse a name
   The first conversion testbench measured in a control loop under one name per quantity. A meas
   that reuses a name in the same plot returned garbage (codes 235 and 171 for an ideal 18) and
   ngspice then stopped with exit code -11. Every measure of conversion and conversion_b now has
   its own name.

csparam names shadowed by nodes
   A csparam named like a node (vdd_dig) was read as the node's unsaved vector. It is named
   logic_level instead.

Operating point at ss_cold
   The testbenches stopped at ss_cold with 'timestep too small' at the initial operating point,
   because with smp low both plates of C0 float and the junction leakage at -40 C is too small to
   define them. The testbenches driven without the logic now start with smp high, C0 tracking
   vout through the first reset, and the logic itself now holds smp high while rst_n is low.

Logic outputs at the operating point
   d_cosim drives its outputs only from the first input event on, so the operating point of the
   whole-circuit testbenches saw every logic output low: the integrator out of reset with no dc
   path around CF and C0 floating. Newton, gmin stepping and source stepping all failed, and only
   ngspice's transient fallback found a state. A power-on pulse from the testbench is now ORed
   into rst_tac and smp, and range_q takes range_b, in the logic's digital domain until 30 ns,
   when Icarus has run, so the operating point sees the logic's reset levels. Newton then
   converges directly at tt, ss_cold and ff_hot.

Stack nodes at ss_cold
   With the reset levels in place, tt converged without the 1 TOhm node shunt but ss_cold still
   gave NaN at the first Newton step, also with a 1 POhm shunt. The nodes between two off devices
   in the leaves' stacked gates (ramp source, integrator and sampler drivers, comparator latch)
   are defined only by subthreshold leakage, which at -40 C is too small. The 1 TOhm shunt stays
   in the whole-circuit testbenches, with the reason written beside it. With the shunt, the first
   operating point of the range A testbenches at tt still needs the transient fallback, while
   ss_cold, ff_hot and range B converge by gmin stepping. This is listed as open.

Range B conversions refused after power-up
   The first conversion_b run found no ramp, because the logic correctly blanks hits for 1024
   cycles after range_q first changes to B at the re-arm that follows reset, and the testbench
   then simulated 6.4 us of idle blanking. range_q now follows range_b while rst_n is low, so the
   bias settles in range B during the reset and the range B hits come right after it. The
   blanking applies to a change after reset, which the logic testbench checks.

First conversion after the start
   The first hit of the conversion testbench, which is also the shortest, read one code low at tt
   (17 for 18) and three high at ss_cold (21 for 18), while later hits and bin_a were right. C0
   floated from the operating point through the reset and was connected to vout only at the
   first re-arm, 37 ns before the hit. With smp held high in reset, C0 tracks vout from the
   start and the first hit reads 18 at tt and at ss_cold. vref_memory separates the start-up from
   the short ramp by running the shortest hit first and again after a short one: at ss_cold the
   first restore differs from the later one by 0.43 LSB, and the later short hits read 19 for 18
   (+0.92 LSB), which is the short-ramp error of that corner and not a start-up effect.

Range fault raised an error, not a miss
   With the range_q polarity fault planted, range B ran all 16 fast units, so the restore took
   twice as long and ended after the bin_b window; the testbench then reported no crossing, which
   is an error and catches nothing. bin_b's window is now as long as range A's.

Convergence at ff_hot
   Without the node shunt, one of ten mismatch samples of bin_a at ff_hot stopped with 'timestep
   too small' at node iref 344 ns into the run, and once C0 tracked in reset the conversion
   testbench stopped the same way at ff_hot 334 ns into its first rundown. Both pass with steps of
   at most 0.3 ns, which costs nothing in the whole circuit and moves the bin width at tt from
   97.57 to 98.06 ps, towards the figure that reltol 1e-4 gives.

Operating point held back by the shunt
   Once the logic's reset levels were in place, the range A whole-circuit testbenches at tt still
   reached their operating point only through the transient fallback. Without the shunt gmin
   stepping converged at tt and ff_hot but failed at ss_cold, and with 1 TOhm it failed at tt, so
   the shunt itself held gmin stepping back there. With 100 GOhm on every node gmin stepping
   converges at all three corners in conversion and conversion_b, and the shunt leaks about 5 pA
   from v0 against the 250 nA restore current.

Codes high from the truncation tolerance
   With ngspice's default truncation tolerance (trtol 7) every ramp ended about 1 mV high on v0,
   0.8 LSB, an error made at the ramp's fast edges and the same for every ramp, so the bin widths
   agreed between settings to 0.02% while the restores ended 5 ns late. trtol 2 or reltol 1e-4
   brings the restore within 0.5 ns of the finest run. The conversion testbench, which reads
   absolute codes, runs with xtrtol 2; the testbenches that read differences keep the default.

Cheaper steps stopped single samples
   With trap and steps of up to 1 ns, one of the 30 bin_a samples (tt, sample 2) stopped with
   'timestep too small' at node rst 3 ns before its first decision, and with gear and 1 ns steps
   tt sample 3 stopped at node iref, 312 ns in. A rerun of a stopped sample with gear inside the
   testbench gave its figure, but signoff fails a run whose log holds a stopped transient, and the
   two methods leave the restores 3 to 4 ns apart, so mixing them within one bin width is wrong
   (97.02 ps against 97.56 ps). bin_a and bin_b keep gear with steps of up to 0.3 ns.

Range fault lost in the redraw
   The range polarity fault was rewritten for the wired bias sheet, and the first rewrite swapped
   the range lines of the two switch gates but not of the pull-up MOFF. In range B the pull-up then
   fought the closed switch, pulled vbp up and stopped every source, so bin_b found no crossing,
   an error and not a miss, and the faults check failed in the clean-clone run. The patch now swaps
   all three gates, and the faulty bias netlist equals the one before the redraw, device for device.

Results label run as a command
   make results wrote its run label inside double quotes in the recipe, so a label naming
   `.ci/run` in backquotes started CI in the working tree. The label now reaches the recipe
   through the environment and is printed with printf.

Logic output delay hidden in d_cosim
   d_cosim delays its outputs by 1 ns unless a delay is given, so the whole-circuit testbenches
   had run every logic output 1 ns after its clock edge. Once the stop flop sat in bustac, that
   delay hid the race between stop_en and the clk160 edge that samples it. d_cosim now runs with
   1 ps, and each registered output passes a 130 ps digital delay (the kit flop's least
   clock-to-output delay) and clk_cmp a 50 ps one. The testbenches print the stop flop's hold
   margin (hold_ps) and stop with an error when a ramp ends on any other clk160 edge than the
   intended one.

headroom stopped at ff_hot
   With the ramp gate in bustac, the rundown of the headroom testbench stopped at ff_hot with
   'timestep too small' at clk_cmp in the clean-clone run of 3cf38a2, which had run only at tt
   before. Steps of at most 0.3 ns, as in bin_a, let it run (89.9 mV at ff_hot).

Cost of the ramp gate in the block testbenches
   The ramp gate's two flops with their clear and its buffers add 108 transistors to bustac,
   about as many as the core has, and every testbench that instantiated bustac paid for them at
   every time point. The clean-clone run of 2619df3 took 30.7 minutes and 166 minutes of CPU
   time, over the 30 and 150 aimed at. bin_a, bin_b, ramp_linearity and headroom test the core
   and the bias tree, and the ramp gate's edges cancel in what they measure, so they now drive
   ramp_on through a kit buffer into bustac without its ramp gate (written by the Makefile from
   spice/bustac.spice), as they did before the gate. bin_a at tt without mismatch took 84 s
   (`signoff sim` at 87bd9d5) in place of 106 s (at 38171f6) and read the same 97.70 ps. The whole-circuit testbenches keep the ramp gate.

Fine steps in the ramp gate testbench
   With steps of 2 ps the transient of ramp_gate stopped at tt with 'timestep too small' at the
   supply of the pin buffers at a clock edge. Steps of 10 ps, at most 50 ps, let it run.

Model testbench
---------------

From model and tests/test_model_floor.py.

Arrivals bunched by the conversion length
   The first model histogram placed each hit at a uniform offset from the clk edge after busy was
   seen low. Whether that edge was an arm edge depended on the length of the conversion before,
   which follows its code, so with the fitted gain of 64.5 the hits of neighbouring slots fell in
   one half of the arm period and INL read 13.9 LSB in range A at tt. The ideal model had hidden
   it, because its conversions kept one parity. The offset is now counted from a grid of arm
   periods that starts at a clk edge after reset, and the floor test also runs a model whose gain
   is 1% high, which reads +0.35 LSB of DNL and -19.2 LSB of INL with the old placement.

Curvature from the start of the rundown
   The first curvature fit read 1.55e-3 per ns at ss_cold, with a residual of 1.2 ns, against
   -1.8e-5 per ns at tt. The common rundown started from a 19 ns ramp, only 0.5 ns of ramp below
   the lowest level, and at ss_cold its slope settles over about 30 cycles after the start (the
   first cycles rise 3% slower), so the lowest levels were crossed inside a transient that every
   conversion has at its own start. The rundown now starts from a 22 ns ramp, and the fit reads
   8.7e-4 per ns with a residual of 0.19 ns.

Gain counted twice
   The operating points give the current ratio at the middle of the held levels, where the local
   gain already holds the curvature, while the model's equation takes r_C r_I as the gain at T = 0
   and raises it by 1 + 2 a T. With both faults the model's mean bin at ss_cold was 4.0% narrower
   than the transistors' (model_agreement missed). Each current ratio is now divided by
   1 + 2 a T_mid, with T_mid = 12.5 ns in range A and 25 ns in range B, and the model bin is 0.35%
   narrower.

Fixed code range of the model testbench
   The first model testbench took DNL and INL over codes 24 to 142 in range A and failed when a
   code next to either end held no arrival. With the cascode bias fault planted, the gain fell
   and code 143 held none, so the testbench stopped with an error instead of reading the bent
   transfer. The range is now the occupied span of the histogram less its two partly covered end
   codes, and a span of fewer than 100 codes fails.

Code error at ss_cold against the corner spread
   With the ramp gate and matched edges, conversion at ss_cold read 30, 78 and 139 for ideal 31,
   80 and 140 (2.02 LSB, against 2 LSB for conversion_error_corners), while tt read 31, 79 and 139
   (1.01 LSB), in `signoff sim` runs of 786e534 on the extracted core and again in the clean-clone
   run of 87bd9d5. A scratch run of 116e314 with the ramp gate's netlist edited by hand put one
   more kit buffer in the stop clock path of the ramp gate, which
   makes the stop 54, 85 and 40 ps later than the start at tt, ss_cold and ff_hot. It read 31, 80
   and 140 at tt (0.02 LSB), 31, 79 and 140 at ss_cold (1.02 LSB) and 33, 81 and 140 at ff_hot
   (1.97 LSB, two codes high at hit 1 with a bin width of 99.48 ps). The offset of the codes runs
   from about -1.5 LSB at ss_cold to about +1.5 LSB at the low codes of ff_hot, so a shift of the
   stop edge moves the miss from one corner to the other, and the matched edges were kept. The row
   stays open until the corner spread of the ramp source's intercept and of the gain is reduced.

Integrator headroom
-------------------

From headroom (core from its schematic leaves), tac_ramp at the crossed corners, and scratch
runs of a 19 ns ramp into the bias tree and the integrator with C0 on vout, named where they
appear.

Input device in triode at rest
   With the vbnc tap at 0.15 V the boost loop held the input device's drain at about 0.14 V at
   rest and dipped to 0.11 V at the start of each ramp, so headroom (integrator_headroom_mv) read
   -36.6 mV at tt and -71.0 mV at ff_hot, both on the input device, at 8ecb8e1. The tap was
   moved up (RV1 183u, RV2 86u, the same total, so vref keeps its generator), and headroom at
   f70fd80 reads -19.3 mV at tt (cascode), -5.8 mV at ss_cold (cascode) and -52.1 mV at ff_hot
   (input device). An uncommitted tap of 95u read -34.6 mV at tt and -58.6 mV at ff_hot in the
   same testbench, both on the cascode. Scratch runs of the
   core's 19 ns ramp put the balance between the two devices at ff_hot near 86u, so no tap
   brings the ff_hot figure much higher.

Input pair against the lowest output
   The input device and the cascode share the room between vss and the lowest vout, which is
   vref less the full-scale swing (0.29 V at ff_hot and 0.31 V at tt in scratch runs of the core). Their
   saturation voltages at 60 uA are 0.163 and 0.170 V at ff_hot (0.146 and 0.150 V at tt), so
   at ff_hot their sum is larger than the room itself and no tap keeps both saturated. Scratch
   runs of the 19 ns ramp with the tap centred gave -28 mV at ff_hot with the input device and
   cascode twice as wide (40u and 32u) and -21 mV with them four times as wide, because at 85 C
   the saturation voltage approaches about 0.135 V at any width. 50 mV on both needs about
   0.43 V below the lowest vout at ff_hot, so vref, the swing or the stack must change. This is
   open (integrator_headroom in signoff/pending).

Dip of the input drain at the hit
   Probes of the 18.5 ns ramp in headroom (a698be1, core from its schematic leaves) put the input
   device's least margin 5 ns after the hit rather than at the lowest vout, when its current
   steps from 44 to 64 uA. The boost amplifier's 2 uA tail slews gn against the cascode's Cgd
   while vout falls, so the input drain dipped 30 to 40 mV below its rest (0.163 to 0.132 V at
   tt). Scratch runs (copies of that headroom deck with the boost tail at 8 uA and 16 uA, schematic
   leaves) cut the dip to about 25 and 18 mV.

Raised operating point, not kept
   The branch headroom2 (dfcf34e) raised the whole operating point. The input device ran at
   30u/0.18u and the cascode at 48u/0.5u, the load and load cascode at four times their W/L with
   the same gate area, and the boost tail at 16 uA. The reference follower ran at an eightieth
   of the diode's current density, so that vref rose with temperature above the generator's
   vtop (0.617, 0.697 and 0.712 V at ss_cold, tt and ff_hot), and vbnc came from a divider at
   0.32 of vref. headroom then read integrator_headroom 71.4, 64.2 and 58.7 mV at tt, ss_cold and
   ff_hot, with source_headroom 78.9, 68.3 and 89.1 mV, and boost_loop 81.3, 82.2 and 82.0 deg
   (`signoff sim` runs, schematic). Two forms on the way failed on the boost loop in reset at
   ff_hot, where vout is tied to vin (0.23 V, the input device's Vgs) and a drain target near it
   leaves the cascode no Vds: a third of vref gave -3.9 dB of loop gain, and the input device at
   0.35 um gave -23.7 dB, because the kit's halo implants raise the threshold at short length,
   so only the 0.18 um device lifts vin far enough. A whole `signoff run` of the branch
   (interrupted before the faults) then showed three rows missed that main meets: conversion
   read codes 5 to 6 LSB high at ff_hot (36, 86 and 146 for 31, 80 and 140) and 1.96 LSB at
   ss_cold, history read 0.397 LSB at tt, and the model's curvature deck stopped at ff_hot with
   'timestep too small' at iref. history's start levels 7 cycles after a re-arm that follows a
   short conversion read -20.8 mV at ff_hot against -9.1 mV on main, so a step after each re-arm
   (vout now moves from vin to vref, 0.48 V at ff_hot) settles too slowly for a hit that early.
   The causes were not separated, so the branch stays apart and integrator_headroom stays open.
   Two more findings on the branch: the reference-divider fault drawn on the new vbnc divider (its
   upper leg 140u for 420u) was not caught, inl_a read 0.064 LSB in the model at tt because the
   boost loop keeps the output impedance high with the cascode near triode, so the branch's patch
   moved to the vtop leg (60u for 269u), which read 3.84 LSB. tac_ramp at the crossed corners
   (`make crossed` set, branch schematic) kept the input device 48.2 mV at ff_low_hot, under 50 mV,
   and 60.7 to 103.8 mV at the other three.

Load in triode at ff_hot
   The load kept -41 mV at ff_hot and -49 mV at ff_low_hot (scratch runs), because the 423u
   rppd in the load cascode leg gave it only about 0.19 V of Vsd, under its 0.23 V saturation
   voltage, while the load cascode kept over 0.3 V. The leg is now 680u, and in scratch runs of
   the core's 19 ns ramp and hold at f70fd80 the load keeps 104, 124 and 71 mV and its cascode
   117, 54 and 238 mV (tt, ss_cold, ff_hot).

Margins masked with a redirection
   The first integrator scan in headroom built its time window as (time < thit). ngspice's
   control language takes < in a let as a redirection, so every let failed and each device
   kept the least margin of the steering device measured before it (-134 mV at tt) without an
   error. The window is now written with lt, and margin and least are preset to values that
   stop the run when a let fails.

Loop and noise testbenches
--------------------------

From tac_loop, boost_loop and noise, schematic leaves with estimated wire loads. The three
testbenches hung C0 straight on vout and left vin without the ramp source, and read
tac_stability 80.46, 71.30 and 80.01 deg, boost_stability 70.95, 70.71 and 70.57 deg and
jitter_ps 40.16, 33.82 and 45.02 ps at tt, ss_cold and ff_hot (clean-clone run of 87bd9d5). They
now load vin with the ramp source and vout with the sampler, whose v0 carries the comparator's
input, and tac_loop and boost_loop add a state with the ramp running. In `signoff sim` runs of
8ac692a tac_stability reads 83.75, 73.22 and 87.45 deg (least in hold at tt and ff_hot, in reset
at ss_cold) and boost_stability 72.36, 72.17 and 71.93 deg.

Comparator latch at the operating point
   The first loaded tac_loop put the comparator leaf on v0 with clk_cmp low. Every state alone
   converged, but the eight copies together failed gmin and source stepping at tt and the transient
   operating point ran for over six minutes (scratch decks on 8ecb8e1), because the output SR latch
   holds either state while the preamplifier is idle. The comparator's input is now the 45 fF
   capacitor that core_gain also uses, and tac_loop finds its operating point by dynamic gmin
   stepping.

Floating v0 with the sampler open
   At ss_cold the hold copies failed their operating point again (scratch decks on 8ecb8e1),
   because with smp low both plates of C0 are tied only to off switches. With 1 TOhm shunts on
   every node v0 settled at 0.19 V, 0.23 V below vout. v0 is now held at vref - 0.139 V, the middle
   of the held levels, through a 1 GH inductor that is open at every analysed frequency. The level
   is its own and never taken from vout, because a second TAC will share the sampler.

Integrator noise read at vout
   With the sampler in place, the integrator part read at vout rose from 9.50 ps (C0 on vout,
   mid-ramp) to 18.87 ps at tt (full scale, a working copy on 7bd9d27), because above the pole of
   the top switch and C0 vout carries noise that C0 never holds. The part is now read across C0, from
   v0 to the bottom plate, and the computed kT/C of C0 is taken out of it in quadrature, because
   ktc_ps counts it. It reads 8.18 ps at tt.

Levels from the ac plot
   The first full-scale noise run held vout at -0.67 V and its comparator transient stopped with
   'timestep too small' at iref, because v(vref) was read after the 1 MHz ac run, where it is the
   small-signal vector. vref is now kept from the operating point before the ac run.

Noise at full scale
   Both sources are now taken over the longest ramp of range A, 18.75 ns plus a hit delay of 1.15
   ns (0.57 ns from hit to hit_q in the ramp gate's testbench at ss_cold and 0.58 ns of logic path
   and setup at the flow's slow corner), and over its restore of 64 times that. Every voltage is
   converted to time by I_F / CF with CF measured from vin to vout at 1 MHz, which holds the trim
   and the capacitance on vin: 317.2, 285.6 and 349.0 fF at tt, ss_cold and ff_hot. jitter_ps reads
   45.86, 39.33 and 50.88 ps (runs of 8ac692a) against the 30 ps of the stretch row. At tt the fast
   source gives 27.2 ps (20.7 before, its spot density now taken at 25 MHz, where flicker noise
   adds), the comparator 22.2 ps, the CF reset 19.4 ps and vref 16.1 ps. The row stays missed until
   the noise repairs of the circuit.

Conversion history
------------------

From history (bustac without its ramp gate, the logic's sequence from kit buffers, extracted
core) and conversion where named. A shift is the restore offset of a 6.79 ns ramp against the
same ramp converted 7 cycles after the re-arm that follows a 19.2 ns ramp.

Start level remembered through the reset
   A held-out run of random range A arrivals through the whole circuit read the first conversion
   of each run within 0.71 LSB of ideal at every corner and every later one about 1.2 LSB away
   (low at ss_cold, high at ff_hot), and vref_memory read 1.46 LSB between its first and a later
   short hit at ss_cold. history, run on the circuit of 8ecb8e1 with two refreshes in its idle,
   showed the same at ss_cold: the shift read +1.06 LSB after the operating point, +0.15 LSB after
   a short conversion and +1.73 LSB after the long idle. The probes 1 ns
   before each hit put the difference on the integrator's output: vout stood +0.13 mV from vref
   after the operating point and +1.49 to +1.69 mV after a conversion, and after each re-arm it
   settled within 100 ns to a level that it then held for 3 us (0.01 mV/us). vref moved by 0.3 mV
   between the cases, the follower gate by 0.02 mV, vbnp by 0.3 mV and the sampler's bottom plate
   by 0.03 mV. The logic holds smp high through the reset at rst_n, so in the first reset C0
   tracks vout, while in every later reset and refresh smp is low and C0 is held apart from vout
   until the top switch closes 3 to 5 ns after S1 has opened. The charge that vin keeps at S1's
   opening then depends on what vout carries (vout dipped 20 mV as S1 opened without C0 and 5 mV
   with it, at ss_cold) and on the level held on C0. A gate leaf (track) now closes the sampler's
   switches whenever rst is high, so C0 tracks vout through every reset as it does in the first.
   After it, history at cb803b7 reads the ramp after the operating point at +0.33, -0.26 and
   -0.10 LSB (tt, ss_cold, ff_hot) and the one after a short conversion at +0.02, +0.06 and
   -0.04 LSB. vref_memory at ss_cold reads 0.01 LSB after a full-scale hit and 0.21 LSB between
   its first and a later short hit, all three short hits at code 30. conversion reads 31, 80 and
   140 at tt (0.02 LSB), 30, 79 and 140 at ss_cold (1.05 LSB) and 32, 81 and 140 at ff_hot
   (0.98 LSB) for ideal 31, 80 and 140 (`signoff sim` runs of cb803b7), so conversion_error_corners
   is met at every corner, where ss_cold had read 2.02 LSB (30, 78 and 139 in the same run of
   8ecb8e1, which took 17.4 minutes of CPU time against 18.1 with the track gate).

Track gate inside the sampler
   The first form of the fix was a NOR of smp and rst in place of the sampler's input inverter,
   which gave the sampler a port more, so every testbench that places the sampler alone would
   have needed its instance changed. It read a shift of +0.41 LSB after a short conversion at
   ss_cold (history at 7bd1ba2) against +0.06 LSB for the leaf of its own, and the difference
   was not separated. The gate is now a leaf between the core's smp and the sampler, and the
   sampler keeps its ports.

Refresh too short for the integrator
   With C0 on vout in every reset, the idle refresh still reads apart: history at cb803b7 reads
   the ramp at the end of a long idle at +2.09 LSB at tt and +0.72 LSB at ss_cold, and at ff_hot
   that rundown ended before its crossing (vout 9.97 mV below vref at the hit, against 4.44 mV
   after a full-scale conversion). With a rundown 9 cycles longer, history at 2fee31b reads
   +6.62 LSB at ff_hot. The refresh resets the integrator for 4 cycles, while a reset
   after a conversion lasts 16. Settled start levels after resets of 4, 8, 12 and 16 cycles were
   -3.58, -1.86, -1.37 and -1.24 mV at tt, -0.81, -0.19, -0.13 and -0.01 mV at ss_cold and -6.61,
   -4.12, -2.90 and -2.54 mV at ff_hot, against -1.18, +0.39 and -2.38 mV after the reset from
   the operating point (scratch testbench of resets alone, cb803b7). At the end of a 4-cycle
   refresh at tt vbplc was still 13 mV below its settled level and gn 2.4 mV above it. A 0.6 pF
   MIM from vbplc to vdd (scratch run, not kept) brought the 4-cycle level to within 1.5 mV of the
   16-cycle one instead of 2.3 mV, so most of the error settles elsewhere in the loop. The
   sequence of history with a refresh of 16 cycles, run on the circuit of 8ecb8e1 with smp driven
   high through every reset, read +0.18 LSB at tt. The refresh has
   to last as long as the reset after a conversion, which is a change of the logic, and
   history_shift stays open until it is made.

Larger ramp after a long idle at ff_hot
   In the same ff_hot run the held level after the long idle lay 74.38 mV below vref against
   66.40 mV after a full-scale conversion, while the start levels differed by 5.53 mV, so the ramp
   itself came out 2.4 mV (about 2 LSB) larger after 3 us of idle. Its cause has not been found,
   and it adds to the refresh's share.

Refresh as long as the reset
   The logic's idle refresh now lasts 16 cycles, as long as the reset after a conversion, and
   history runs the same sequence: a refresh 496 cycles after a re-arm and the hit 480 cycles
   after the refresh's own re-arm, the longest idle before busy rises. Each short ramp is now
   judged by the level that its restore runs from (read 4 to 5.75 ns after rd, as in
   ramp_linearity), at the slope of the full-scale restore, and the last short ramp runs only
   until that reading. history at 6631b53 reads +0.195 LSB at tt, +0.140 LSB at ss_cold and
   +3.05 LSB at ff_hot. At ff_hot vout stands -5.46 mV from vref 1 ns before the hit after the
   idle, against -3.14 mV 7 cycles after the re-arm that follows a full-scale conversion, so it
   drifts by about 0.8 mV/us while armed, about 0.25 nA into the integrator's input at 85 C,
   and the ramp after the idle again comes out larger. The leakage path is found in the next
   entry.

Gate current of the reset switch's dummy
   The leakage is the gate current of MS1D, the half-size dummy beside S1. While the integrator
   is armed its gate (s12_b) sits at vdd and its channel at vin, 1.07 V below at ff_hot, and the
   thin oxide passes 401 pA into vin. A scratch testbench held bustac without its ramp gate armed
   and idle (extracted core of a698be1, rst low, smp high, ramp_on and rd low, clock stopped) with
   a 0 V source in series with every device terminal on vin. Currents 3 us after the re-arm, in
   pA, positive into vin:

   ===================================== ======== ========= ========
   terminal on vin                       tt       ss_cold   ff_hot
   ===================================== ======== ========= ========
   MS1D gate to channel, both sides      +22.5    +0.03     +401.2
   XMON drain (junction and overlap)     +0.28    -0.36     +17.1
   S1 (MS1N)                             -0.35    -0.42     +3.0
   XMIN gates, four fingers              -5.95    -4.78     -11.5
   net onto CF                           +15.8    -5.73     +399.4
   ===================================== ======== ========= ========

   GIDL and GISL stay below 0.2 pA on every terminal, and XMON's channel carries no current. At
   ff_hot the 399 pA moves vout by -1.14 mV/us, and at tt the 15.8 pA account for about 0.1 LSB
   of the +0.195 LSB there. The kit's lv NMOS passes far less gate current at short length: a
   0.5u wide device with 1.07 V across at ff_hot draws 406, 174 and 30 pA at L of 0.5, 0.26
   and 0.13 um.

Reset switch at the shortest length, not kept
   The branch leak (2220fff) gave S1 and its dummy L = 0.13 um at the old width ratio (MS1N
   0.6u/0.13u and MS1D 0.3u/0.13u, against 1u/0.5u and 0.5u/0.5u). On the core extracted after the change, the
   armed input carries 16.2 pA onto CF at ff_hot (MS1D +11.1, XMON +17.1, S1 +0.24, XMIN -11.4
   pA), -6.2 pA at tt and -6.5 pA at ss_cold, and history read 0.327 LSB at ff_hot, 0.147 LSB
   at tt and 0.180 LSB at ss_cold. The short switch has a higher threshold (the kit's halo), so its
   resistance at ss_cold rises from 5.1 kOhm to about 21 kOhm at the input level. A pair of half
   that size (0.3u/0.13u and 0.15u/0.13u) leaves 6.8 pA at ff_hot, but reaches about 48 kOhm at
   ss_cold, where history then read 0.350 LSB with the vbp capacitor below (0.144 LSB at ff_hot
   and 0.017 LSB at tt), so it was not kept. The start levels also moved by the new layout: the
   core's vin to vout wiring grew from 3.3 to 4.9 fF, and the settled level after a re-arm went
   from -2.0 to -3.3 mV at ff_hot (scratch testbench, 100 ns after the re-arm).

Smaller ramp right after a re-arm
   The larger ramp after a long idle (previous entries) is a smaller one 7 cycles after a re-arm.
   At the re-arm vout steps from the input level up to vref (290 mV at ff_hot) and pushes vbp
   through about 2 fF of wiring in the core, and each rd edge of a rundown pushes vbpc through
   the 9 fF between it and the sampler's gate_idle. Both lines settle over several hundred ns. In a
   probed copy of history at ff_hot, vbp stood 0.41 mV high and vbpc 2.6 mV low 7 cycles after
   the re-arm, and XMON delivered 26.95 fC over the short ramp against 27.06 fC after the idle.
   With the 2 fF taken out of a copy of the extracted core, history at ff_hot read 0.209 LSB
   instead of 0.327 LSB, and an ideal 2 pF from vbp to vdd gave 0.228 LSB (1 pF gave 0.273 LSB).
   The branch gave each of vbp and vbpc a 2 pF MIM (36.5u by 36.5u) to vdd in the bias tree. In copies of
   history with ideal 2 pF capacitors on both lines, the shift read 0.173, 0.021 and 0.090 LSB
   (ff_hot, tt, ss_cold), and with the two MIMs in the schematic history read 0.166 LSB at
   ff_hot, 0.021 LSB at tt and 0.097 LSB at ss_cold (`signoff sim` runs of 2220fff, extracted
   core), so history_shift was met at every corner on the branch. Shielding vbp and vbpc from
   vout and gate_idle in the core layout would remove the kicks where they start. The figure of
   history moves by up to 0.08 LSB with the time steps: at ss_cold one circuit read 0.350 LSB in its `signoff sim` run and
   0.267 LSB in a copy with 0 V sources on vin.

Codes high after the reset switch change
   With the shorter S1, its dummy and the two MIMs, conversion at ff_hot read 35, 83 and 143 for
   ideal 31, 80 and 140 (3.97 LSB, `signoff sim` run of 2220fff), against 32, 81 and 140 before,
   so conversion_error_corners was missed there. In history at ff_hot the held level of the short
   ramp 7 cycles after a re-arm moved from -80.3 to -83.1 mV. Most of it comes from the layout
   that the smaller devices gave, not from the devices themselves: the same sizes in a copy of
   the old extracted core moved it by only 0.2 mV. In the new layout the wiring from vin to vout
   grew from 3.3 to 4.9 fF (start level about 1.3 mV lower), and the one from XMON's gate to the
   steering tail fell from 1.10 to 0.53 fF, which by estimate (0.57 fF under the 1.32 V gate step,
   on CF) gives about 1.5 mV more ramp. conversion at tt read 33, 82 and 142 (1.99 LSB, met
   by 0.006 LSB, against 0.02 LSB before), and ss_cold was not run on this circuit. The
   absolute start level and ramp depend on sub-femtofarad wiring near vin and the steering pair,
   so the offset has to be restored by design rather than by the routing. The branch was not
   merged, and history_shift stays open at ff_hot with its cause found.

One bin_a sample without a crossing
   bin_a at tt on 2220fff (decks written by `signoff sim`, run by hand) gave no figure for
   sample 3: its comparator decided with v0 still 7.9 mV below vref, and the 40 ns that the
   testbench keeps after the decision ended before v0 crossed vref at a clock edge. The kit draws
   each mismatch value in the order of the instances, and the two new MIMs in the bias tree draw
   theirs ahead of the comparator, so every sample held other values than before. The same deck
   without the two MIMs read 97.69 ps. A sample whose
   comparator offset is near 8 mV can therefore leave bin_a unmeasured, and the comparator's
   offset is already open under comparator_offset.

Slow current measured through the track gate
   The model testbench measured I_S with the integrator in reset, vout held at the input level and
   v0 at the middle of the held levels. Once the track gate closed the sampler's switches in every
   reset, that held v0 against vout through the top switch, and the clean-clone run of 1b6c656
   read I_S as -0.16 mA and stopped at every corner. The current copies now keep the integrator out
   of reset, where the open reset switch still carries nothing, and the model at tt reads inl_a
   0.066 LSB and model_agreement 0.58% (`signoff sim` at the commit that mends it).

Metal4 spine against a capacitor line
   With the track gate at the end of the device rows, the vss spine landed 0.15 um beside the
   line of another net in the capacitor channel (M4.b). The spine placement counted the capacitor
   lines from above the capacitor channel, while they start at its last track. A spine that
   reaches that channel now runs on its own net's line or keeps metal4 spacing from every line.
   The rule moved only the spines of vss, vref, vdd and t_rst_b, besides those of rst and smp,
   whose terminals the gate moved.

Sampler open in the loop testbenches' reset state
   tac_loop, boost_loop and noise loaded their reset state with the sampler open and v0 held
   apart, as the logic's smp low had left it before the track gate. Since the gate closes the
   sampler whenever rst is high, the reset state now has C0 on vout. In `signoff sim` runs of the
   commit that mends it, tac_stability reads 82.85, 78.64 and 85.60 deg, boost_stability 72.41,
   71.03 and 72.19 deg and jitter_ps 45.58, 39.23 and 50.21 ps at tt, ss_cold and ff_hot, against
   82.85, 72.14 and 85.60 deg, 72.43, 72.33 and 72.19 deg and 45.77, 39.32 and 50.41 ps in the
   clean-clone run of 95020a3.

Last short ramp of history without its hold
   The first run of the shortened history testbench dropped the smp fall and the rd rise of its
   last short ramp with the lines of the removed fifth conversion, so the held level's measure
   found no rd edge and signoff reported the row as not measured. The two edges are back in the
   stimulus.

