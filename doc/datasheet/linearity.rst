.. written by make datasheet from the run in doc/results, do not edit

.. figure:: datasheet/linearity.png

   DNL and INL of range A at each corner, model fitted at that corner. From signoff/bustac.toml and signoff/core.toml in the clean-clone `.ci/run` of commit 87bd9d5 (2026-12-20, 8 cores, empty HOME); the values.csv files beside this one are signoff's own, copied by `make results`
