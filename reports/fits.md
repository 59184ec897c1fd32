# Fitted flavours and the inv_4 bench

Made by `fatgate build --sample ci` at commit c02ac7a88116 on 2026-12-20 00:11 UTC.

Each fit shifts the reference device's VTH0 by an added `dvt` until its Ion and Ioff match the target device, minimising the larger of the two logarithmic errors, as in the study's section 3. The shift that matches Ion alone is given beside it. Currents are taken at 25 C and 1.8 V, Ioff at the drain terminal.

| reference | target | W/L (um) | dvt (mV) | change of abs(Vth) (mV) | Ion error | Ioff error | Ion-only dvt (mV) | Ioff error at Ion-only dvt |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 0.65/0.15 | -103.4 | -103.4 | -2.9% | +3.1% | -129.2 | +101.1% |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | -298.9 | +298.9 | -11.3% | +12.8% | -227.6 | +128.3% |

At dvt 196.6 mV, 300 mV from the fit toward a higher threshold, sky130_fd_pr__nfet_01v8 leaks 0.012 pA against the target's 1.647 pA.
At dvt -598.9 mV, 300 mV from the fit toward a higher threshold, sky130_fd_pr__pfet_01v8 leaks 1.358 pA against the target's 1.515 pA.

## Ladder

The rungs are equal steps of half the fitted shifts, relative to the devices of the shipped cell. Delays are the 50% delays of sky130_fd_sc_hd__inv_4 (extracted netlist) driving 5 fF from a straight ramp of 53.1 ps (20 to 80%).

| flavour | n dvt (mV) | p dvt (mV) | n change of abs(Vth) (mV) | p change of abs(Vth) (mV) | rise (ps) | fall (ps) | mean (ps) |
|---|---|---|---|---|---|---|---|
| LLVT | -155.1 | 448.3 | -155.1 | -448.3 | 31.04 | 20.39 | 25.72 |
| LVT | -103.4 | 298.9 | -103.4 | -298.9 | 35.03 | 22.34 | 28.69 |
| SLVT | -51.7 | 149.4 | -51.7 | -149.4 | 40.37 | 24.62 | 32.49 |
| SVT | 0.0 | 0.0 | +0.0 | +0.0 | 47.03 | 27.20 | 37.11 |
| HSVT | 51.7 | -149.4 | +51.7 | +149.4 | 56.19 | 30.04 | 43.12 |
| HVT | 103.4 | -298.9 | +103.4 | +298.9 | 70.88 | 33.03 | 51.96 |
| HHVT | 155.1 | -448.3 | +155.1 | +448.3 | 97.20 | 36.03 | 66.62 |

## Fitted steps against real devices

Each fitted step in inv_4 is set against the same cell with the real device in its place. Each edge is judged on its own, because their mean can agree while one edge misses.

| fitted | real counterpart | rise (ps) | real rise (ps) | rise error | fall (ps) | real fall (ps) | fall error |
|---|---|---|---|---|---|---|---|
| n step | nfet_01v8_lvt in place of nfet_01v8 | 46.86 | 46.40 | +1.0% (+0.46 ps) | 21.74 | 20.31 | +7.0% (+1.43 ps) |
| p step | pfet_01v8 in place of pfet_01v8_hvt | 34.82 | 36.76 | -5.3% (-1.94 ps) | 27.59 | 27.04 | +2.0% (+0.55 ps) |
| lvt | both | 35.03 | 36.44 | -3.9% (-1.41 ps) | 22.34 | 20.25 | +10.3% (+2.09 ps) |
