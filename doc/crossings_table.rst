.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - sf
     - fs
     - ss_passives_low
     - ff_passives_high
   * - duty range, smaller side (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 111
     - 195
     - 133
     - 118
     - 228
   * - skew range (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 75
     - 129
     - 119
     - 91.3
     - 153
   * - corrector step (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 7.52
     - 13
     - 10.4
     - 9.66
     - 15
   * - skew line step (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 2.42
     - 4.17
     - 3.83
     - 2.95
     - 4.96
   * - skew line rise less fall (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 2.59 (above limit)
     - 1.42 (above limit)
     - 1.46 (above limit)
     - 2.82 (above limit)
     - 3.09 (above limit)
   * - enable runt (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 5.64
     - 6.21
     - 6.8
     - 5.76
     - 7.29
   * - detector duty offset (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 5.05
     - -4.83
     - 1.73
     - 0.561
     - -0.405
   * - detector skew offset (ps)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - -3.21
     - 0.159
     - 1.94
     - 1.33
     - -2.16
   * - integrator end, lowest (V)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 0.991
     - 1.14
     - 1.15
     - 0.996
     - 1.29
   * - integrator end, highest (V)
     - FAIL: RuntimeError: skew: decisions [1, 1] at [-12.0, 12.0] ps do not bracket the offs
     - 1.1
     - 1.25
     - 1.25
     - 1.11
     - 1.37
   * - far-end rise (ps)
     - 202
     - 152
     - 172
     - 140
     - 189
     - 125
   * - far-end fall (ps)
     - 169
     - 164
     - 147
     - 158
     - 211
     - 118
   * - retimer setup margin (ps)
     - 199
     - 296
     - 283
     - 267
     - 193
     - 290
   * - retimer hold margin (ps)
     - 292
     - 193
     - 194
     - 232
     - 305
     - 154
   * - strobe rise less fall, dqs0 (ps)
     - FAIL: MeasurementError: the decisions change 0 times and start at 1, not once from 1 t
     - 13.9
     - 26.7
     - 15.6
     - 15.4
     - 7.73
   * - strobe reach (ps)
     - FAIL: MeasurementError: the decisions change 0 times and start at 1, not once from 1 t
     - 1.49e+03
     - 1.48e+03
     - 1.41e+03
     - 1.84e+03
     - 1.16e+03
   * - sampler aperture, rising data (ps)
     - FAIL: MeasurementError: the decisions change 0 times and start at 1, not once from 1 t
     - 65.7
     - 43.5
     - 91.4
     - 98.2
     - 36.6
   * - sampler aperture, falling data (ps)
     - FAIL: MeasurementError: the decisions change 0 times and start at 1, not once from 1 t
     - 38.5
     - 33.3
     - 39.6
     - 50.4
     - 24.3
