bustac fine-time interpolator
=============================

bustac resolves the time from a pulse-detector edge (hit) to a stop edge of a 160 MHz reference
into bins of 97.7 ps (range A) or 195.3 ps (range B). It is a dual-slope Wilkinson
time-to-amplitude converter on IHP SG13G2, built from sg13_lv devices, cap_cmim and rppd, with
its conversion control in synthesisable SystemVerilog.

A fast current I_F = 4 uA flows into the integrator for the ramp time T and lowers its output by
I_F T / CF. C0 = 4 CF tracks the output and is held. A slow current I_S = I_F / 16 then restores
C0 to vref while 160 MHz cycles are counted, so the restore takes 64 T and one count is
6.25 ns / 64 = 97.66 ps. The usual 64:1 current ratio of a Wilkinson converter is split into a
4:1 capacitor ratio and a 16:1 current ratio. In range B half of the fast units are switched
off, and one count is 195.3 ps.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Content
   * - bias
     - PMOS master line from iref (5 uA), cascode and integrator biases, the comparator's
       preamplifier bias and vref (0.55 V) from a filtered rppd drop and a source follower.
       range_q switches half of the fast units off.
   * - ramp_source
     - 16 cascoded unit PMOS sources of 0.25 uA, steered into vin while ramp_on is high.
   * - tac
     - Cascode common-source integrator with a gain-boosted NMOS cascode, CF of one unit MIM and
       its reset switches.
   * - sampler
     - C0 of four unit MIMs with bottom-plate sampling and one cascoded unit source for the
       restore.
   * - comparator
     - StrongARM comparator with an SR latch, clocked by clk_cmp, comparing v0 with vref.
   * - ramp_gate
     - Kit standard cells: the hit flop clocked by hit, the stop flop clocked by clk160 and the
       gate that forms ramp_on, so that both edges of the ramp pass matched cells.
   * - bustac_ctrl
     - Stop-edge selection, sequence, rundown counter, code, idle refresh and range latch.

The core (ramp_source, tac and sampler) is drawn by one Magic script with common-centroid
sources and a 3 by 3 array of unit MIMs. The bias tree, the comparator and the ramp gate stay
schematic.

.. figure:: core_layout.png
   :width: 60%

   The core as layout/core.tcl draws it, pictured by `make picture` from its GDS.

Pins
----

Analog macro bustac:

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - reference current, 5 uA into the pin
   * - hit
     - input
     - detector edge, rising edge starts the ramp
   * - clk160
     - input
     - 160 MHz reference, clocks the stop flop
   * - hit_clear_n
     - input
     - low holds the hit flop clear and refuses hits
   * - stop_en
     - input
     - sampled by the stop flop on clk160, ends the ramp
   * - hit_q
     - output
     - the hit flop, to the arm flop of the logic
   * - range_q
     - input
     - high selects range B
   * - rst
     - input
     - integrator reset
   * - smp
     - input
     - C0 tracks while high and is held when it falls
   * - rd
     - input
     - rundown, the slow source restores C0 while high
   * - clk_cmp
     - input
     - comparator clock
   * - cmp_out
     - output
     - comparator decision, high once v0 has reached vref

Logic bustac_ctrl, clocked by clk (160 MHz):

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 160 MHz clock and asynchronous reset, released in step with clk
   * - range_b
     - input
     - range request, asynchronous, taken at the next re-arm
   * - hit_q, cmp_out
     - input
     - from the macro
   * - hit_clear_n, stop_en, rst_tac, smp, rd, clk_cmp, range_q
     - output
     - to the macro
   * - code[7:0]
     - output
     - conversion result, 255 with valid low after a saturated count
   * - valid
     - output
     - high while code holds a converted value
   * - busy
     - output
     - a hit while busy is low is converted, except one within the hit flop's reset recovery
       time after busy falls, which may be refused or start its ramp late with its code marked
       valid. busy falls on the edge that raises hit_clear_n, so any skew between busy at the
       user and hit_clear_n at the macro widens that window. A hit while busy is high may be
       refused.

Conversion sequence
-------------------

The stop edge is the first clk80 rising edge after a clk80 falling edge (the arm edge) that
follows the hit, and in range B the first clk40 rising edge after a clk40 falling edge. clk80
and clk40 are divided from clk160 in the logic. The arm flop samples hit_q on the arm edge and
has one clk160 period to resolve. hit_q reaches it a delay d after the hit, the ramp gate's own
delay from hit to hit_q (0.36 ns at tt, 0.57 ns at ss_cold and 0.25 ns at ff_hot in its block
testbench, schematic, `signoff sim benches/blocks.toml ramp_gate` at commit 38171f6) plus the
logic's path into the arm flop with its setup time (0.58 ns at the flow's slow corner, routed
logic, in the flow run of the clean-clone `.ci/run` of 87bd9d5). T therefore spans 6.25 + d to 18.75 + d ns in range A and 12.5 + d to 37.5 + d ns
in range B. Cycles c0, c1 and so on are clk160 rising edges after the stop edge.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 8 10 8 20

   * - Phase
     - From
     - ramp_on
     - smp
     - rst_tac
     - rd
     - clk_cmp
   * - armed
     - re-arm
     - 0
     - 1
     - 0
     - 0
     - off
   * - ramp
     - hit
     - 1
     - 1
     - 0
     - 0
     - off
   * - settle
     - c0
     - 0
     - 1
     - 0
     - 0
     - off
   * - hold
     - c4
     - 0
     - 0
     - 0
     - 0
     - off
   * - rundown
     - c5
     - 0
     - 0
     - 0
     - 1
     - on from c6
   * - reset
     - the edge after the decision is registered
     - 0
     - 0
     - 1
     - 0
     - off
   * - re-arm
     - reset + 16 cycles
     - 0
     - 1
     - 0
     - 0
     - off

N counts the clk_cmp edges from c5 to the evaluation that first finds v0 at or above vref, so
N = ceil(64 T / Tck) for an ideal circuit (32 T / Tck in range B). The code is N - 49, which
places T = 6.25 ns at code 16, and code k covers [k - 16, k - 15) LSB of T - 6.25 ns. The 16
guard codes below keep offsets of either sign in range. The conversion takes T + (N + 7) Tck
and ends within 1.4 us at full scale. A count past 211 ends the conversion with code 255 and
valid low.

stop_en stays high from the edge before the stop edge until the reset has cleared the hit flop,
so ramp_on stays low from c0 to re-arm, and a second detector edge during a conversion does
nothing because the hit flop has D tied high.

Idle refresh and range change
-----------------------------

While armed and idle, the integrator is reset every 512 cycles by a 16-cycle reset, as long as
the reset after a conversion. The refresh bounds how far the start level drifts while the circuit
is armed, but it does not remove the drift. The offset that remains after a long idle is the
row "Restore offset after a long idle" of the characteristics table, which is unmet at ff_hot.
smp is low as in every reset. hit_clear_n falls 3 cycles before rst_tac rises, and only at an
edge where the arm flop has resolved that no hit was taken, so a refresh never cuts a ramp. busy
rises 4 cycles before hits are refused.

range_b is latched into range_q only at re-arm, and hits are refused for 1024 cycles after
range_q changes, while the fast sources settle. While rst_n is low, range_q follows range_b.

Start-up
--------

rst_n must be held low for the start-up time of the characteristics table after vdd and iref
are stable, so that vref and every bias current have settled.

Electrical characteristics
--------------------------

Min and max are taken over the three corners below, and typical is tt. A row with mismatch
covers every sample. The source column says whether a figure comes from the model, from the
extracted core (capacitance only, with the bias tree, the comparator and the kit cells as
schematics with estimated wire loads) or from schematics alone.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 48

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst-case resistors, best-case capacitors
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - best-case resistors, worst-case capacitors

.. include:: datasheet/characteristics.rst

Transfer and linearity
----------------------

The code against the arrival time comes from the code density of the model at tt, with the
whole-circuit conversions of the same run as points. DNL and INL are from 65,536 stratified
arrivals per range and corner, with the model's four parameters fitted to block runs at that
corner. INL is taken against the line through the first and last code, untrimmed.

.. include:: datasheet/transfer.rst

.. include:: datasheet/linearity.rst

Bin width
---------

The bin width of range A is measured on the extracted core from two ramps through the whole
restore, over 10 mismatch samples at each corner. Range B is measured without mismatch.

.. include:: datasheet/bin_width.rst

Noise
-----

ngspice has no periodic noise analysis, so the single-shot noise is an estimate from .noise of
each contributor at fixed operating points, referred to the arrival time.

.. include:: datasheet/noise.rst
