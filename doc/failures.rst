Design failures
===============

Each entry names a failure seen in simulation of the schematics, its cause and the fix taken.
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

From bias_op and tac_ramp.

Master current high
   Narrow NMOS mirror units at a different drain voltage gave 6% more master current. MN1 was
   narrowed to 0.47u.

vref wander after a ramp
   vref moved 2 to 3 mV after every ramp because its leg current came from vbpl, which the
   integrator load disturbs. vref now has its own PMOS mirror (1 uA more).

vref tail after a reset
   vref had a 0.3 mV tail 90 ns after a reset, because the follower gate was pulled through its
   own gate capacitance. A 300 fF unit on the follower gate brought it to 0.08 mV.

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

Testbenches
-----------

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
