.. written by make datasheet from the run in doc/results, do not edit

.. figure:: datasheet/bin_width.png

   Bin width of range A over 10 mismatch samples and of range B at each corner, extracted core; the dashed lines are the limits. From signoff/bustac.toml and signoff/core.toml in the clean-clone `.ci/run` of commit 87bd9d5 (2026-12-20, 8 cores, empty HOME); the values.csv files beside this one are signoff's own, copied by `make results`
