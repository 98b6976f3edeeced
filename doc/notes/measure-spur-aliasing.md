# measure: point resampling folds a sharp clock's harmonics onto the spurs

**Failure.** `spur_dbc` resamples the ngspice waveform uniformly before the FFT. Sampled at
points (linear interpolation at each instant), a 600 MHz clock with 5 ps edges,
phase-modulated at 50 MHz with index 0.05 (known spur 20·log10(0.025) = -32.04 dBc), read
-30.36 dBc at 64 points a carrier period and -329.6 dBc at 20 (run of tests/test_measure.py's
`pm_wave(..., "hard")` case with the point sampler in place of the box one).

**Cause.** Harmonic k of the clock carries phase-modulation index k·beta and folds onto the
carrier when k = j·(points a period) ± 1; at 20 or 64 points the 19th/21st or 63rd/65th
harmonics, of amplitude 1/k but index up to 3, add to or cancel the true sidebands.

**Fix.** Each sample is the exact mean of the linear interpolant over its sample interval
(a box filter, zeros at every multiple of the sample rate): the same case reads -32.13 dBc at
20 points and -32.04 dBc at 64 (the default). The test `test_spur_pm[0.05-hard]` keeps it.
