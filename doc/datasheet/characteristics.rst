.. written by make datasheet from the run in doc/results, do not edit

Figures from the clean-clone `.ci/run` of commit 108053b (2026-12-21, 8 cores, empty HOME).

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
     - 95.8
     - 97.56
     - 99.17
     - ps
     - extracted core
   * - Bin width, range B
     - 
     - 192.7
     - 194.3
     - 195.8
     - ps
     - extracted core
   * - Bin width from the codes of three hits
     - range A, whole circuit
     - 96.76
     - 97.64
     - 97.67
     - ps
     - extracted core
   * - Code error against the ideal code
     - three hits, range A, whole circuit
     - 0.02486
     - 0.02486
     - 1.045
     - LSB
     - extracted core
   * - Sampled-ramp nonlinearity
     - 16 stop times, range A
     - 0.03376
     - 0.03376
     - 0.08126
     - LSB
     - extracted core
   * - DNL, range A
     - 65,536 stratified arrivals
     - 0.004431
     - 0.004431
     - 0.006052
     - LSB
     - model
   * - INL, range A, untrimmed
     - 65,536 stratified arrivals
     - 0.06622
     - 0.06622
     - 0.1296
     - LSB
     - model
   * - INL, range B, untrimmed
     - 65,536 stratified arrivals
     - 0.06753
     - 0.06753
     - 0.1334
     - LSB
     - model
   * - Model bin width against the transistors
     - range A
     - 0.5808
     - 0.5808
     - 1.009
     - %
     - model
   * - Conversion time at full scale, range A
     - hit to valid code
     - 1243
     - 1243
     - 1250
     - ns
     - extracted core
   * - Conversion time at full scale, range B
     - hit to valid code
     - 1275
     - 1275
     - 1275
     - ns
     - extracted core
   * - Analog supply power
     - mean over a full-scale conversion, tt only
     - 
     - 104.1
     - 
     - uW
     - extracted core
   * - Single-shot noise (estimate from .noise)
     - rms, without quantization
     - 39.23
     - 45.58
     - 50.21
     - ps
     - schematic
   * - Restore offset after a full-scale hit
     - shortest hit, ss_cold only
     - 
     - 0.02021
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
     - 78.64
     - 82.85
     - 85.6
     - deg
     - schematic
   * - Cascode boost loop phase margin
     - track, hold and reset states
     - 71.03
     - 72.41
     - 72.41
     - deg
     - schematic
   * - Least source saturation margin
     - ramp and rundown
     - 68.29
     - 79.74
     - 89.93
     - mV
     - schematic
   * - Least integrator saturation margin
     - ramp, hold and rundown
     - -52.15
     - -18.17
     - -6.897
     - mV
     - schematic
   * - Restore offset after a long idle
     - against the same ramp after a full-scale conversion
     - 0.1402
     - 0.1948
     - 3.052
     - LSB
     - extracted core
