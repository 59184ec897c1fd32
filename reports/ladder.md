# Flavour ladder

Made by `fatgate build --sample ci` at commit 7319f781cf0c on 2026-12-20 03:42 UTC.

SVT is the shipped cell (nfet_01v8 with pfet_01v8_hvt) and LVT is nfet_01v8_lvt with pfet_01v8, each called by its kit name. V_S and V_L are the constant-current thresholds (abs(Id) = 100 nA x W/L at abs(Vds) = 1.8 V) of a channel's SVT and LVT devices at the geometry of inv_4's devices, and D = V_S - V_L. Each synthetic rung is the nearest foundry device with VTH0 shifted by `dvt` alone, solved by bisection until its threshold lies within 0.1 mV of its target, as in the study's section 4.1 and Table 2. The shift stays fixed under bias.

The n channel at W/L 0.65/0.15 um has V_S = 598.0 mV, V_L = 511.5 mV and D = 86.6 mV.
The p channel at W/L 1/0.15 um has V_S = 769.5 mV, V_L = 520.0 mV and D = 249.5 mV.

| flavour | channel | device | dvt (mV) | target abs(Vth) (mV) | reached abs(Vth) (mV) | error (mV) | bisections |
|---|---|---|---|---|---|---|---|
| LLVT | n | fatgate_nfet_01v8_lvt | -44.68 | 468.19 | 468.23 | +0.039 | 13 |
| LLVT | p | fatgate_pfet_01v8 | 137.99 | 395.30 | 395.32 | +0.023 | 12 |
| LVT | n | sky130_fd_pr__nfet_01v8_lvt | 0.00 | 511.47 | 511.47 | +0.000 | 0 |
| LVT | p | sky130_fd_pr__pfet_01v8 | 0.00 | 520.02 | 520.02 | +0.000 | 0 |
| SLVT | n | fatgate_nfet_01v8 | -42.92 | 554.75 | 554.75 | +0.001 | 13 |
| SLVT | p | fatgate_pfet_01v8_hvt | 138.28 | 644.75 | 644.67 | -0.081 | 9 |
| SVT | n | sky130_fd_pr__nfet_01v8 | 0.00 | 598.03 | 598.03 | +0.000 | 0 |
| SVT | p | sky130_fd_pr__pfet_01v8_hvt | 0.00 | 769.47 | 769.47 | +0.000 | 0 |
| HSVT | n | fatgate_nfet_01v8 | 42.77 | 641.31 | 641.26 | -0.058 | 11 |
| HSVT | p | fatgate_pfet_01v8_hvt | -135.06 | 894.20 | 894.28 | +0.082 | 12 |
| HVT | n | fatgate_nfet_01v8 | 85.55 | 684.59 | 684.57 | -0.027 | 10 |
| HVT | p | fatgate_pfet_01v8_hvt | -265.43 | 1018.92 | 1018.85 | -0.077 | 11 |
| HHVT | n | fatgate_nfet_01v8 | 128.32 | 727.87 | 727.96 | +0.089 | 11 |
| HHVT | p | fatgate_pfet_01v8_hvt | -391.11 | 1143.65 | 1143.69 | +0.043 | 12 |

## inv_4

50% delays of sky130_fd_sc_hd__inv_4 (extracted netlist) driving 5 fF from a straight ramp of 53.1 ps (20 to 80%), without bias.

| flavour | rise (ps) | fall (ps) | mean (ps) |
|---|---|---|---|
| LLVT | 31.88 | 18.62 | 25.25 |
| LVT | 36.44 | 20.25 | 28.35 |
| SLVT | 40.83 | 25.06 | 32.94 |
| SVT | 47.03 | 27.20 | 37.11 |
| HSVT | 55.11 | 29.54 | 42.33 |
| HVT | 66.87 | 32.01 | 49.44 |
| HHVT | 84.99 | 34.50 | 59.74 |

## n channel at W = 0.65 um

Drawn length 0.15 um, lengthened by the bias in each column. The second table gives each rung's interval to the rung below it in threshold.

| abs(Vth) (mV) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT | 468.2 | 468.7 | 469.1 | 469.5 | 469.9 |
| LVT | 511.5 | 512.0 | 512.4 | 512.9 | 513.3 |
| SLVT | 554.8 | 545.8 | 542.2 | 539.0 | 536.3 |
| SVT | 598.0 | 589.0 | 585.4 | 582.2 | 579.5 |
| HSVT | 641.3 | 632.2 | 628.5 | 625.3 | 622.6 |
| HVT | 684.6 | 675.4 | 671.8 | 668.6 | 665.8 |
| HHVT | 728.0 | 718.8 | 715.1 | 711.9 | 709.1 |

| interval (mV) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT to LVT | 43.2 | 43.3 | 43.3 | 43.4 | 43.4 |
| LVT to SLVT | 43.3 | 33.8 | 29.7 | 26.1 | 23.0 |
| SLVT to SVT | 43.3 | 43.2 | 43.2 | 43.2 | 43.2 |
| SVT to HSVT | 43.2 | 43.2 | 43.2 | 43.1 | 43.1 |
| HSVT to HVT | 43.3 | 43.3 | 43.2 | 43.2 | 43.2 |
| HVT to HHVT | 43.4 | 43.4 | 43.3 | 43.3 | 43.3 |

| Ioff (pA) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT | 4.8925 | 4.1763 | 3.8541 | 3.5631 | 3.3037 |
| LVT | 1.6475 | 1.3908 | 1.2769 | 1.1747 | 1.0841 |
| SLVT | 0.3598 | 0.3688 | 0.3676 | 0.3632 | 0.3562 |
| SVT | 0.1250 | 0.1261 | 0.1248 | 0.1225 | 0.1195 |
| HSVT | 0.0487 | 0.0484 | 0.0477 | 0.0467 | 0.0455 |
| HVT | 0.0238 | 0.0235 | 0.0232 | 0.0228 | 0.0223 |
| HHVT | 0.0157 | 0.0155 | 0.0154 | 0.0153 | 0.0151 |

| Ion (uA) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT | 363.29 | 354.04 | 349.63 | 345.38 | 341.30 |
| LVT | 346.87 | 337.79 | 333.45 | 329.28 | 325.28 |
| SLVT | 312.90 | 307.41 | 304.92 | 302.54 | 300.24 |
| SVT | 296.15 | 290.81 | 288.39 | 286.08 | 283.85 |
| HSVT | 279.59 | 274.40 | 272.05 | 269.81 | 267.65 |
| HVT | 263.18 | 258.15 | 255.87 | 253.71 | 251.63 |
| HHVT | 246.94 | 242.07 | 239.88 | 237.79 | 235.79 |


## p channel at W = 1 um

Drawn length 0.15 um, lengthened by the bias in each column. The second table gives each rung's interval to the rung below it in threshold.

| abs(Vth) (mV) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT | 395.3 | 436.5 | 454.8 | 471.7 | 487.4 |
| LVT | 520.0 | 561.8 | 580.4 | 597.7 | 613.7 |
| SLVT | 644.7 | 666.7 | 675.0 | 681.9 | 687.5 |
| SVT | 769.5 | 792.4 | 801.1 | 808.3 | 814.2 |
| HSVT | 894.3 | 918.1 | 927.1 | 934.7 | 940.8 |
| HVT | 1018.8 | 1043.4 | 1052.8 | 1060.5 | 1066.9 |
| HHVT | 1143.7 | 1168.8 | 1178.3 | 1186.2 | 1192.6 |

| interval (mV) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT to LVT | 124.7 | 125.4 | 125.7 | 126.0 | 126.3 |
| LVT to SLVT | 124.6 | 104.9 | 94.6 | 84.2 | 73.8 |
| SLVT to SVT | 124.8 | 125.7 | 126.0 | 126.4 | 126.7 |
| SVT to HSVT | 124.8 | 125.7 | 126.0 | 126.4 | 126.6 |
| HSVT to HVT | 124.6 | 125.3 | 125.6 | 125.9 | 126.0 |
| HVT to HHVT | 124.8 | 125.4 | 125.6 | 125.7 | 125.7 |

| Ioff (pA) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT | 2123.5706 | 1044.5921 | 741.9308 | 530.0633 | 380.5166 |
| LVT | 280.2387 | 106.1162 | 65.4308 | 40.6224 | 25.4943 |
| SLVT | 1.7381 | 1.3665 | 1.2148 | 1.0756 | 0.9455 |
| SVT | 1.5154 | 1.2479 | 1.1213 | 0.9989 | 0.8804 |
| HSVT | 1.5110 | 1.2456 | 1.1195 | 0.9974 | 0.8792 |
| HVT | 1.5109 | 1.2455 | 1.1194 | 0.9974 | 0.8792 |
| HHVT | 1.5109 | 1.2455 | 1.1194 | 0.9974 | 0.8792 |

| Ion (uA) | 0% | 4% | 6% | 8% | 10% |
|---|---|---|---|---|---|
| LLVT | 212.12 | 206.98 | 203.62 | 199.99 | 196.22 |
| LVT | 182.96 | 176.37 | 172.54 | 168.57 | 164.57 |
| SLVT | 163.96 | 162.91 | 161.70 | 160.30 | 158.82 |
| SVT | 133.73 | 131.04 | 129.40 | 127.74 | 126.12 |
| HSVT | 104.50 | 100.76 | 98.92 | 97.19 | 95.59 |
| HVT | 77.82 | 73.68 | 71.87 | 70.25 | 68.81 |
| HHVT | 54.70 | 50.73 | 49.12 | 47.72 | 46.52 |

At W = 1 um without bias, the p-channel rungs SVT to HHVT leak between 1.511 and 1.515 pA, so a higher p-channel threshold buys little leakage in these cells. At SVT a 10% longer gate leaks 0.880 pA.
The n channel's interval from LVT to SLVT, where the device family changes, is 43.3 mV without bias and 23.0 mV at 10%.
The p channel's interval from LVT to SLVT, where the device family changes, is 124.6 mV without bias and 73.8 mV at 10%.
