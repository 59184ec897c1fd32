# Threshold fit from measured oscillators

Made by `fatgate osc fit build/osc/synth.csv --grid ci --known build/osc/synth_shifts.csv --jobs 6` at commit ba64810fc2ec on 2026-12-20 20:37 UTC.

The fit read 1 row from `build/osc/synth.csv`. Each distinct ring (cell, corner, stages, supply and temperature) ran at shifts of -40, -20, +0, +20, +40 mV, where a shift raises abs(Vth) of every device, n and p, by adding it to the n-channel `dvt` and subtracting it from the p-channel `dvt`. ln f and ln I are interpolated in the shift by monotone cubic, and one shift per flavour is fitted to all of its rows by least squares on ln f and ln I with equal weights. A shift past either end of the grid is refused. The first row of each flavour is run again at the fitted shift, and that direct run must lie within the change in f and in I that 1 mV of shift makes in the model there.

The rows were measured at 25 C. A temperature outside -40 to 125 C is marked as extrapolated.

## Flavours

| flavour | shift (mV) | standard error (mV) | rows | rms residual f (%) | rms residual I (%) | direct run f vs model (%) | direct run I vs model (%) | bound f, I (%) | known shift (mV) | known - fitted (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| svt | +17.000 | 0.0001 | inv_4_svt_b00_25C_1.8V | 0.00002 | 0.00002 | -0.00001 | -0.00006 | 0.174, 0.190 | +17.000 | -0.0002 |

## Rows

| oscillator | cell | corner | stages | VDD (V) | temperature | frequency (GHz) | current (uA) | fitted shift (mV) | residual f (%) | residual I (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_4_svt_b00_25C_1.8V | sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 11 | 1.8 | 25 C | 1.21876 | 399.945 | +17.000 | +0.00002 | -0.00002 |

5 rings ran on the grid and 1 directly, with 12 simulations run and 0 from the cache, in 59 s of worker time and 21 s of wall time.
