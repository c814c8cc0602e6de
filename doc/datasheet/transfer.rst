.. written by make datasheet from the run in doc/results, do not edit

.. figure:: datasheet/transfer.png

   Code against the arrival time T at tt, from the code density of the model fitted at tt, with the whole-circuit conversions (extracted core) as points. From signoff/bustac.toml and signoff/core.toml in the clean-clone `.ci/run` of commit 87bd9d5 (2026-12-20, 8 cores, empty HOME); the values.csv files beside this one are signoff's own, copied by `make results`
