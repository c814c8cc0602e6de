Crossed corners
===============

The locked corners pair slow devices with low supply and cold, and fast devices with high supply
and hot. The specification's ranges also allow the crossings below, at which each block's
shortest testbench was run once on its schematic with `signoff sim benches/crossed.toml BENCH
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

bias_op works at all four corners. vref is 0.601, 0.507, 0.603 and 0.504 V in the order of the
table above, and every line settles within 0.64 us.

The comparator's clear holds at the three corners that were run to their end: it clears 26.2 ns
(ss_high_cold), 24.9 ns (ff_low_hot) and 23.9 ns (tt_res_wcs_cap_bcs) after the last clock, with
17.6 ns or more of margin against a clear between two evaluations and 103 ns or more against the
next conversion's c7. The run at tt_res_bcs_cap_wcs was stopped before its end and gave no
figure. Its decision time is 0.55 ns at ss_high_cold and is not measured at ff_low_hot or
tt_res_wcs_cap_bcs, where the output toggles after its first rise near the trip.

The ramp source keeps 112 mV on its sources and 87 mV on its cascodes at ff_low_hot, and its
steering device sits 82.5 mV into triode there. The sampler's slow source keeps -26.7 mV at
ff_low_hot, so it leaves saturation over the top of the rundown.

The integrator's input device leaves saturation in tac_ramp at three of the crossings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input device margin
     - Slope error of the long ramp
   * - ff_low_hot
     - -71 mV
     - -8.5%
   * - tt_res_bcs_cap_wcs
     - -45 mV
     - -6.2%
   * - tt_res_wcs_cap_bcs
     - -23 mV
     - -5.5%
   * - ss_high_cold
     - +7 mV
     - -5.3%

The slope error includes the capacitor corner, which cancels in the ratio of C0 to CF, but the
negative margins show the input device in triode at the bottom of the swing, where the
integrator's gain falls. The integrator and the sampler's slow source are not mended yet, and
both stand in signoff/pending (crossed_corners).
