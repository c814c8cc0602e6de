Crossed corners
===============

The locked corners pair slow devices with low supply and cold, and fast devices with high supply
and hot. The specification's ranges also allow the crossings below, at which each block's
shortest testbench was run once on its schematic, biased by the bias tree's own schematic, with `signoff sim benches/crossed.toml BENCH
--corner CORNER`, one testbench and corner a run. `make crossed` runs the same set. None of these
corners is in CI, and the locked corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_high_cold
     - ss
     - 1.32 V
     - -40 C
     - res wcs, cap bcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - res bcs, cap wcs
   * - tt_res_wcs_cap_bcs
     - tt
     - 1.2 V
     - 27 C
     - res wcs, cap bcs
   * - tt_res_bcs_cap_wcs
     - tt
     - 1.2 V
     - 27 C
     - res bcs, cap wcs

Results
-------

The figures below are from `signoff sim benches/crossed.toml BENCH --corner CORNER`, where
tac_ramp, sampler_hold and ramp_source_op take vbp, vbp_hi and vbpc from the bias tree (the
cascode bias is the unit-source replica under four replica cascodes). tac_ramp, sampler_hold and
ramp_source_op at ff_low_hot ran at f70fd80, with the vbnc tap and the load cascode leg of that
commit. bias_op at all four corners and ramp_source_op at the other three ran at 0c1a1ab, whose
bias tree is that of f70fd80. The comparator was not run again, and its figures below are those
of the earlier record, before the tap and the leg moved.

bias_op works at all four corners. vref is 0.601, 0.507, 0.603 and 0.504 V in the order of the
table above, every line settles within 0.64 us, and the unit source keeps 75.3, 85.7, 80.9 and
80.9 mV of margin.

The comparator's clear holds at the three corners that were run to their end: it clears 26.2 ns
(ss_high_cold), 24.9 ns (ff_low_hot) and 23.9 ns (tt_res_wcs_cap_bcs) after the last clock, with
17.6 ns or more of margin against a clear between two evaluations and 103 ns or more against the
next conversion's c7. The run at tt_res_bcs_cap_wcs was stopped before its end and gave no
figure. Its decision time is 0.55 ns at ss_high_cold and is not measured at ff_low_hot or
tt_res_wcs_cap_bcs, where the output toggles after its first rise near the trip.

With the bias tree's cascode bias the ramp source keeps 84.6 mV on its sources and 111.5 mV on
its cascodes at ff_low_hot (112 and 87 mV with the earlier long-diode fixture), its steering
device sits 82.1 mV into triode there, and I_F is 4.06 uA (2.03 uA in range B, now switched by
the bias tree's own range switch). At ss_high_cold it keeps 74.1 mV on its sources, 305.8 mV on
its cascodes and 130.3 mV on its steering device (I_F 3.97 uA), and at both tt crossings 79.8,
202.8 and 23.3 mV (I_F 4.02 uA).

The sampler's slow stack keeps 74.2 mV at ss_high_cold and 79.5 mV at both tt crossings. At
ff_low_hot it keeps -1.6 mV (-26.7 mV with the earlier fixture). sampler_hold takes that margin
with v0 at 0.61 V, the top of the vref range over all corners, while vref at this corner is
0.507 V, so the rundown itself does not reach that level here. The slow current is 0.248 uA at
ss_high_cold, 0.254 uA at ff_low_hot and 0.251 uA at both tt crossings.

The integrator's input device and cascode in tac_ramp, over the long ramp and its hold, against
the same testbench with the earlier tap at 8ecb8e1:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input device margin
     - Cascode margin
     - Slope error of the long ramp
     - Input device margin at 8ecb8e1
     - Slope error at 8ecb8e1
   * - ff_low_hot
     - -53.4 mV
     - -24.4 mV
     - -8.4%
     - -70.9 mV
     - -8.5%
   * - tt_res_bcs_cap_wcs
     - -27.1 mV
     - -5.6 mV
     - -7.0%
     - -45 mV
     - -6.2%
   * - tt_res_wcs_cap_bcs
     - +0.1 mV
     - +14.8 mV
     - -6.6%
     - -23 mV
     - -5.5%
   * - ss_high_cold
     - +30.4 mV
     - +37.5 mV
     - -6.4%
     - +7 mV
     - -5.3%

The slope error includes the capacitor corner, which cancels in the ratio of C0 to CF. The input
device and the cascode share the room between vss and the lowest output, which is vref less the
full-scale swing, and at ff_low_hot and tt_res_bcs_cap_wcs (vref 0.507 and 0.504 V) their
saturation voltages take more than that room, so the tap can only share the shortfall between
them. The integrator stays open at these corners, in signoff/pending (crossed_corners), beside
the row integrator_headroom at the locked corners.
