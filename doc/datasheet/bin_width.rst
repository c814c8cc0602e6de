.. written by make datasheet from the run in doc/results, do not edit

.. figure:: datasheet/bin_width.png

   Bin width of range A over 10 mismatch samples and of range B at each corner, extracted core; the dashed lines are the limits. From the clean-clone `.ci/run` of commit 108053b (2026-12-21, 8 cores, empty HOME)
