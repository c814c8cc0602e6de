.. written by make datasheet from the run in doc/results, do not edit

.. figure:: datasheet/noise.png

   Noise contributions at each corner, referred to the arrival time, schematic, estimates from .noise. From the clean-clone `.ci/run` of commit 108053b (2026-12-21, 8 cores, empty HOME)
