.. written by make datasheet from the run in doc/results, do not edit

.. figure:: datasheet/linearity.png

   DNL and INL of range A at each corner, model fitted at that corner. From the clean-clone `.ci/run` of commit 108053b (2026-12-21, 8 cores, empty HOME)
