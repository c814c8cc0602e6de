.. written by make datasheet from the run in doc/results, do not edit

.. figure:: datasheet/transfer.png

   Code against the arrival time T at tt, from the code density of the model fitted at tt, with the whole-circuit conversions (extracted core) as points. From the clean-clone `.ci/run` of commit 108053b (2026-12-21, 8 cores, empty HOME)
