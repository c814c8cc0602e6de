.. written by make datasheet from the run in doc/results, do not edit

Figures from signoff/bustac.toml and signoff/core.toml in the clean-clone `.ci/run` of commit 87bd9d5 (2026-12-20, 8 cores, empty HOME); the values.csv files beside this one are signoff's own, copied by `make results`.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Bin width, range A
     - 10 mismatch samples at each corner
     - 95.88
     - 97.54
     - 99.35
     - ps
     - extracted core
   * - Bin width, range B
     - 
     - 193.3
     - 194.8
     - 196.5
     - ps
     - extracted core
   * - Bin width from the codes of three hits
     - range A, whole circuit
     - 97.65
     - 98.55
     - 98.57
     - ps
     - extracted core
   * - Code error against the ideal code
     - three hits, range A, whole circuit
     - 0.9741
     - 1.008
     - 2.017
     - LSB
     - extracted core
   * - Sampled-ramp nonlinearity
     - 16 stop times, range A
     - 0.08225
     - 0.08225
     - 0.1177
     - LSB
     - extracted core
   * - DNL, range A
     - 65,536 stratified arrivals
     - 0.002015
     - 0.002015
     - 0.01233
     - LSB
     - model
   * - INL, range A, untrimmed
     - 65,536 stratified arrivals
     - 0.02289
     - 0.02289
     - 0.3341
     - LSB
     - model
   * - INL, range B, untrimmed
     - 65,536 stratified arrivals
     - 0.02327
     - 0.02327
     - 0.3334
     - LSB
     - model
   * - Model bin width against the transistors
     - range A
     - 0.3732
     - 0.8285
     - 1.34
     - %
     - model
   * - Conversion time at full scale, range A
     - hit to valid code
     - 1237
     - 1237
     - 1243
     - ns
     - extracted core
   * - Conversion time at full scale, range B
     - hit to valid code
     - 1268
     - 1268
     - 1268
     - ns
     - extracted core
   * - Analog supply power
     - mean over a full-scale conversion, tt only
     - 
     - 102.9
     - 
     - uW
     - extracted core
   * - Single-shot noise (estimate from .noise)
     - rms, without quantization
     - 33.81
     - 40.16
     - 45.02
     - ps
     - schematic
   * - Restore offset after a full-scale hit
     - shortest hit, ss_cold only
     - 
     - 0.1509
     - 
     - LSB
     - extracted core
   * - Start-up time
     - supply ramp to settled bias, rst_n held low
     - 3.673
     - 4.264
     - 4.293
     - us
     - schematic
   * - Integrator loop phase margin
     - track, hold and reset states
     - 71.3
     - 80.46
     - 80.46
     - deg
     - schematic
   * - Cascode boost loop phase margin
     - track, hold and reset states
     - 70.57
     - 70.95
     - 70.95
     - deg
     - schematic
   * - Least source saturation margin
     - ramp and rundown
     - 68.3
     - 79.74
     - 89.93
     - mV
     - schematic
