# Leakage

Made by `fatgate build --sample ci` at commit ba64810fc2ec on 2026-12-20 20:36 UTC.

The specification compares the leakage of the unbiased standard flavour with the shipped values as a median on plain netlists. Every input vector of every catalogued cell is run on the kit's plain netlist (`sky130_fd_sc_hd.spice`) with the kit's devices, without shift or bias, at 25 C and 1.8 V, by the characteriser's own leakage job (gmin 1e-15, held to a run at 1e-16), and set against the kit Liberty's `leakage_power` value of the same `when`. The error is fatgate's value over the kit's, less one. The specification gives this comparison no bound, so it is reported here and judged nowhere.

## Against the kit

| cell | when | kit (pW) | fatgate (pW) | error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | !A | 1.5164 | 0.9000 | -40.7 |
| sky130_fd_sc_hd__inv_4 | A | 7.4091 | 10.9112 | +47.3 |
| sky130_fd_sc_hd__buf_1 | !A | 1.1810 | 2.7908 | +136.3 |
| sky130_fd_sc_hd__buf_1 | A | 1.1810 | 2.7908 | +136.3 |
| sky130_fd_sc_hd__nand2_1 | !A&!B | 0.0301 | 0.0620 | +106.2 |
| sky130_fd_sc_hd__nand2_1 | !A&B | 0.2796 | 0.2249 | -19.6 |
| sky130_fd_sc_hd__nand2_1 | A&!B | 0.2199 | 0.2168 | -1.4 |
| sky130_fd_sc_hd__nand2_1 | A&B | 7.9423 | 5.4556 | -31.3 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&!C | 0.0406 | 0.1184 | +191.6 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&C | 0.0737 | 0.1240 | +68.1 |
| sky130_fd_sc_hd__nand3_2 | !A&B&!C | 0.0633 | 0.1618 | +155.8 |
| sky130_fd_sc_hd__nand3_2 | !A&B&C | 0.7599 | 0.4498 | -40.8 |
| sky130_fd_sc_hd__nand3_2 | A&!B&!C | 0.0735 | 0.2017 | +174.6 |
| sky130_fd_sc_hd__nand3_2 | A&!B&C | 0.5963 | 0.4336 | -27.3 |
| sky130_fd_sc_hd__nand3_2 | A&B&!C | 0.4622 | 0.5045 | +9.2 |
| sky130_fd_sc_hd__nand3_2 | A&B&C | 14.3381 | 16.3667 | +14.1 |
| sky130_fd_sc_hd__o21ai_1 | !A1&!A2&!B1 | 0.0590 | 0.0807 | +36.9 |
| sky130_fd_sc_hd__o21ai_1 | !A1&!A2&B1 | 0.5413 | 0.3865 | -28.6 |
| sky130_fd_sc_hd__o21ai_1 | !A1&A2&!B1 | 0.3116 | 0.2251 | -27.8 |
| sky130_fd_sc_hd__o21ai_1 | !A1&A2&B1 | 2.8398 | 5.3499 | +88.4 |
| sky130_fd_sc_hd__o21ai_1 | A1&!A2&!B1 | 0.3116 | 0.2251 | -27.8 |
| sky130_fd_sc_hd__o21ai_1 | A1&!A2&B1 | 2.9319 | 2.8010 | -4.5 |
| sky130_fd_sc_hd__o21ai_1 | A1&A2&!B1 | 0.3116 | 0.2251 | -27.8 |
| sky130_fd_sc_hd__o21ai_1 | A1&A2&B1 | 1.0667 | 5.3480 | +401.4 |
| sky130_fd_sc_hd__xor2_1 | !A&!B | 9.5263 | 3.1779 | -66.6 |
| sky130_fd_sc_hd__xor2_1 | !A&B | 3.3900 | 3.1696 | -6.5 |
| sky130_fd_sc_hd__xor2_1 | A&!B | 1.6228 | 0.6290 | -61.2 |
| sky130_fd_sc_hd__xor2_1 | A&B | 2.5720 | 3.0129 | +17.1 |
| sky130_fd_sc_hd__mux2i_1 | !A0&!A1&!S | 0.5004 | 0.5121 | +2.3 |
| sky130_fd_sc_hd__mux2i_1 | !A0&!A1&S | 9.4009 | 3.0150 | -67.9 |
| sky130_fd_sc_hd__mux2i_1 | !A0&A1&!S | 0.6906 | 0.6669 | -3.4 |
| sky130_fd_sc_hd__mux2i_1 | !A0&A1&S | 11.5162 | 5.6343 | -51.1 |
| sky130_fd_sc_hd__mux2i_1 | A0&!A1&!S | 2.8692 | 3.1316 | +9.1 |
| sky130_fd_sc_hd__mux2i_1 | A0&!A1&S | 9.5910 | 3.1697 | -67.0 |
| sky130_fd_sc_hd__mux2i_1 | A0&A1&!S | 2.4123 | 5.6789 | +135.4 |
| sky130_fd_sc_hd__mux2i_1 | A0&A1&S | 10.1436 | 8.1815 | -19.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&!B1&!B2 | 2.3499 | 4.4492 | +89.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&!B1&B2 | 2.3499 | 4.4488 | +89.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&B1&!B2 | 2.3499 | 4.4491 | +89.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&B1&B2 | 1.6457 | 4.4490 | +170.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&!B1&!B2 | 7.6079 | 6.9191 | -9.1 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&!B1&B2 | 7.8802 | 6.9787 | -11.4 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&B1&!B2 | 8.1152 | 6.9517 | -14.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&B1&B2 | 2.2078 | 4.6228 | +109.4 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&!B1&!B2 | 7.1336 | 3.0479 | -57.3 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&!B1&B2 | 7.4059 | 3.1075 | -58.0 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&B1&!B2 | 7.6408 | 3.0804 | -59.7 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&B1&B2 | 1.7335 | 0.7514 | -56.7 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&!B1&!B2 | 6.8308 | 6.9188 | +1.3 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&!B1&B2 | 7.1031 | 6.9781 | -1.8 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&B1&!B2 | 7.3381 | 6.9512 | -5.3 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&B1&B2 | 1.4307 | 4.6225 | +223.1 |

| cell | states | median of abs(error) (%) |
|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 44.0 |
| sky130_fd_sc_hd__buf_1 | 2 | 136.3 |
| sky130_fd_sc_hd__nand2_1 | 4 | 25.4 |
| sky130_fd_sc_hd__nand3_2 | 8 | 54.4 |
| sky130_fd_sc_hd__o21ai_1 | 8 | 28.2 |
| sky130_fd_sc_hd__xor2_1 | 4 | 39.2 |
| sky130_fd_sc_hd__mux2i_1 | 8 | 35.2 |
| sky130_fd_sc_hd__a2bb2o_1 | 16 | 57.7 |

Over the 52 states of the library the median of abs(error) is 44.0%.

## Consistency of the kit's values

The median above sets fatgate's runs against the kit's values. The tables below set the kit's values against circuit arguments and against the project's own runs of the same plain netlists, made in this build by the same leakage job (gmin 1e-15, held to a run at 1e-16) with the kit's devices at 25 C and 1.8 V. The cells are read from the kit's netlist, and the kit's values from its tt_025C_1v80, ff_n40C_1v76 and ss_n40C_1v76 Liberty files. Where no file is named, the kit's value is that of tt_025C_1v80. Nothing in this section is judged.

### Width of the off devices

Every state of each inverter. The off width is the summed W of the transistors whose gate is held at its off level, read from the kit's netlist, and the last two columns divide the leakage by it.

| cell | when | n off (um) | p off (um) | kit (pW) | fatgate (pW) | kit per um (pW/um) | fatgate per um (pW/um) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | !A | 0.65 | 0.00 | 0.1958 | 0.2250 | 0.3012 | 0.3461 |
| sky130_fd_sc_hd__inv_1 | A | 0.00 | 1.00 | 10.4575 | 2.7278 | 10.4575 | 2.7278 |
| sky130_fd_sc_hd__inv_2 | !A | 1.30 | 0.00 | 0.5535 | 0.4499 | 0.4258 | 0.3461 |
| sky130_fd_sc_hd__inv_2 | A | 0.00 | 2.00 | 7.9423 | 5.4555 | 3.9712 | 2.7278 |
| sky130_fd_sc_hd__inv_4 | !A | 2.60 | 0.00 | 1.5164 | 0.9000 | 0.5832 | 0.3461 |
| sky130_fd_sc_hd__inv_4 | A | 0.00 | 4.00 | 7.4091 | 10.9112 | 1.8523 | 2.7278 |
| sky130_fd_sc_hd__inv_6 | !A | 3.90 | 0.00 | 2.7400 | 1.3498 | 0.7026 | 0.3461 |
| sky130_fd_sc_hd__inv_6 | A | 0.00 | 6.00 | 6.3222 | 16.3668 | 1.0537 | 2.7278 |
| sky130_fd_sc_hd__inv_8 | !A | 5.20 | 0.00 | 3.8210 | 1.7992 | 0.7348 | 0.3460 |
| sky130_fd_sc_hd__inv_8 | A | 0.00 | 8.00 | 8.2791 | 21.8219 | 1.0349 | 2.7277 |
| sky130_fd_sc_hd__inv_12 | !A | 7.80 | 0.00 | 6.5197 | 2.7003 | 0.8359 | 0.3462 |
| sky130_fd_sc_hd__inv_12 | A | 0.00 | 12.00 | 8.0708 | 32.7337 | 0.6726 | 2.7278 |
| sky130_fd_sc_hd__inv_16 | !A | 10.40 | 0.00 | 8.8949 | 3.6011 | 0.8553 | 0.3463 |
| sky130_fd_sc_hd__inv_16 | A | 0.00 | 16.00 | 10.6779 | 43.6452 | 0.6674 | 2.7278 |

With `!A` the off width runs from 0.65 um (inv_1) to 10.40 um (inv_16), a factor of 16.0. The kit's values run from 0.1958 pW (inv_1) to 8.8949 pW (inv_16), a factor of 45.43, and fatgate's from 0.2250 pW (inv_1) to 3.6011 pW (inv_16), a factor of 16.01. Taken in order of off width, the kit's value falls at 0 of 6 steps and fatgate's at 0. Per um of off width the kit gives 0.3012 to 0.8553 pW/um and fatgate 0.3460 to 0.3463 pW/um. In the same order the kit's ff_n40C_1v76 values span a factor of 35.77 and fall at 0 of 6 steps, and the kit's ss_n40C_1v76 values span a factor of 35.77 and fall at 0 of 6 steps.

With `A` the off width runs from 1.00 um (inv_1) to 16.00 um (inv_16), a factor of 16.0. The kit's values run from 6.3222 pW (inv_6) to 10.6779 pW (inv_16), a factor of 1.69, and fatgate's from 2.7278 pW (inv_1) to 43.6452 pW (inv_16), a factor of 16.00. Taken in order of off width, the kit's value falls at 4 of 6 steps and fatgate's at 0. Per um of off width the kit gives 0.6674 to 10.4575 pW/um and fatgate 2.7277 to 2.7278 pW/um. In the same order the kit's ff_n40C_1v76 values span a factor of 15.64 and fall at 0 of 6 steps, and the kit's ss_n40C_1v76 values span a factor of 15.64 and fall at 0 of 6 steps.

### Stack of off devices

With both inputs of a nand2 low its two series n-channel devices are off, and with one input low only one of them is. Two off devices in series are expected to leak less than one, so both-low is expected below each one-low state. The state with both inputs high holds no n-channel device off and is left out.

| cell | when | n off (um) | p off (um) | kit (pW) | fatgate (pW) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | !A&!B | 1.30 | 0.00 | 0.0301 | 0.0620 |
| sky130_fd_sc_hd__nand2_1 | !A&B | 0.65 | 1.00 | 0.2796 | 0.2249 |
| sky130_fd_sc_hd__nand2_1 | A&!B | 0.65 | 1.00 | 0.2199 | 0.2168 |
| sky130_fd_sc_hd__nand2_2 | !A&!B | 2.60 | 0.00 | 1.0743 | 0.1242 |
| sky130_fd_sc_hd__nand2_2 | !A&B | 1.30 | 2.00 | 0.7598 | 0.4500 |
| sky130_fd_sc_hd__nand2_2 | A&!B | 1.30 | 2.00 | 0.5953 | 0.4338 |
| sky130_fd_sc_hd__nand2_4 | !A&!B | 5.20 | 0.00 | 16.8098 | 0.2475 |
| sky130_fd_sc_hd__nand2_4 | !A&B | 2.60 | 4.00 | 1.9122 | 0.8992 |
| sky130_fd_sc_hd__nand2_4 | A&!B | 2.60 | 4.00 | 1.4905 | 0.8667 |

nand2_1: both low gives 0.0301 pW in the kit against 0.2199 to 0.2796 pW with one low, and 0.0620 pW in fatgate's runs against 0.2168 to 0.2249 pW.
nand2_2: both low gives 1.0743 pW in the kit against 0.5953 to 0.7598 pW with one low, and 0.1242 pW in fatgate's runs against 0.4338 to 0.4500 pW.
nand2_4: both low gives 16.8098 pW in the kit against 1.4905 to 1.9122 pW with one low, and 0.2475 pW in fatgate's runs against 0.8667 to 0.8992 pW.

Both-low lies below every one-low state for 1 of 3 cells in the kit's values and for 3 of 3 in fatgate's runs.

### The kit's corners

The kit's values of the same states in three of its Liberty files. fatgate ran none of these cells at the ff or ss corner, so this table sets the kit's files against each other only.

| cell | when | tt_025C_1v80 (pW) | ff_n40C_1v76 (pW) | ss_n40C_1v76 (pW) | ff over ss (%) | ff over tt (%) | ss over tt (%) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | !A | 0.1958 | 0.0127 | 0.0127 | +0.008 | -93.5 | -93.5 |
| sky130_fd_sc_hd__inv_1 | A | 10.4575 | 1.8077 | 1.8077 | +0.000 | -82.7 | -82.7 |
| sky130_fd_sc_hd__inv_2 | !A | 0.5535 | 0.0295 | 0.0304 | -3.154 | -94.7 | -94.5 |
| sky130_fd_sc_hd__inv_2 | A | 7.9423 | 3.5533 | 3.5533 | +0.000 | -55.3 | -55.3 |
| sky130_fd_sc_hd__inv_4 | !A | 1.5164 | 0.0773 | 0.0773 | +0.030 | -94.9 | -94.9 |
| sky130_fd_sc_hd__inv_4 | A | 7.4091 | 7.0790 | 7.0790 | +0.000 | -4.5 | -4.5 |
| sky130_fd_sc_hd__inv_6 | !A | 2.7400 | 0.1390 | 0.1390 | +0.000 | -94.9 | -94.9 |
| sky130_fd_sc_hd__inv_6 | A | 6.3222 | 10.6060 | 10.6060 | +0.000 | +67.8 | +67.8 |
| sky130_fd_sc_hd__inv_8 | !A | 3.8210 | 0.1938 | 0.1938 | +0.000 | -94.9 | -94.9 |
| sky130_fd_sc_hd__inv_8 | A | 8.2791 | 14.1405 | 14.1405 | +0.000 | +70.8 | +70.8 |
| sky130_fd_sc_hd__inv_12 | !A | 6.5197 | 0.3326 | 0.3326 | +0.000 | -94.9 | -94.9 |
| sky130_fd_sc_hd__inv_12 | A | 8.0708 | 21.2007 | 21.2007 | +0.000 | +162.7 | +162.7 |
| sky130_fd_sc_hd__inv_16 | !A | 8.8949 | 0.4544 | 0.4544 | +0.000 | -94.9 | -94.9 |
| sky130_fd_sc_hd__inv_16 | A | 10.6779 | 28.2669 | 28.2669 | +0.000 | +164.7 | +164.7 |
| sky130_fd_sc_hd__nand2_1 | !A&!B | 0.0301 | 0.0066 | 0.0066 | +0.000 | -78.0 | -78.0 |
| sky130_fd_sc_hd__nand2_1 | !A&B | 0.2796 | 0.0164 | 0.0163 | +0.450 | -94.1 | -94.2 |
| sky130_fd_sc_hd__nand2_1 | A&!B | 0.2199 | 0.0184 | 0.0184 | +0.000 | -91.6 | -91.6 |
| sky130_fd_sc_hd__nand2_1 | A&B | 7.9423 | 3.5533 | 3.5533 | +0.000 | -55.3 | -55.3 |
| sky130_fd_sc_hd__nand2_2 | !A&!B | 1.0743 | 9.3194 | 9.3194 | +0.000 | +767.5 | +767.5 |
| sky130_fd_sc_hd__nand2_2 | !A&B | 0.7598 | 0.0402 | 0.0402 | -0.019 | -94.7 | -94.7 |
| sky130_fd_sc_hd__nand2_2 | A&!B | 0.5953 | 0.0425 | 0.0425 | -0.010 | -92.9 | -92.9 |
| sky130_fd_sc_hd__nand2_2 | A&B | 7.4091 | 7.0790 | 7.0790 | +0.000 | -4.5 | -4.5 |
| sky130_fd_sc_hd__nand2_4 | !A&!B | 16.8098 | 0.0182 | 0.0182 | +0.000 | -99.9 | -99.9 |
| sky130_fd_sc_hd__nand2_4 | !A&B | 1.9122 | 0.0984 | 0.0984 | +0.004 | -94.9 | -94.9 |
| sky130_fd_sc_hd__nand2_4 | A&!B | 1.4905 | 0.1076 | 0.1076 | +0.000 | -92.8 | -92.8 |
| sky130_fd_sc_hd__nand2_4 | A&B | 8.2791 | 14.1405 | 14.1405 | +0.000 | +70.8 | +70.8 |

ff_n40C_1v76 and ss_n40C_1v76 give the same value in 19 of 26 states and differ by at most 3.154% (inv_2 at !A). Against tt_025C_1v80, ff_n40C_1v76 lies -99.9% to +767.5% and ss_n40C_1v76 -99.9% to +767.5%.

### Rails of one state

sky130_fd_sc_hd__inv_4 with `A`, its copy in the leakage job's deck at the same operating point (gmin 1e-15, each current held to a run at 1e-16 within 1% or 0.05 pA). The current is that which leaves each source into the cell, and the power is the source's voltage times that current.

| source | voltage (V) | current into the cell (pA) | power (pW) | share of power (%) |
|---|---|---|---|---|
| VPWR | 1.8 | +0.0183 | 0.0329 | 0.3 |
| VPB | 1.8 | +6.0435 | 10.8783 | 99.7 |
| VGND | 0 | -6.0618 | 0.0000 | 0.0 |
| VNB | 0 | -0.0000 | 0.0000 | 0.0 |
| A | 1.8 | +0.0000 | 0.0000 | 0.0 |

The currents sum to +0.005 fA. Their power is 10.9112 pW, against 10.9112 pW from the leakage job for the same state. The power divides as VPWR 0.3%, VPB 99.7% and A 0.0%, and the current that returns through the sources at 0 V as VGND 100.0% and VNB 0.0%.

## Largest state of each cell

The state that leaks most, of each cell at each corner written, beside `cell_leakage_power`, the mean over all states.

| cell | corner | state | leakage (pW) | mean (pW) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A | 10.8400 | 5.8348 |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | A | 2.7568 | 2.7568 |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | A&B | 5.4200 | 1.4537 |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | A&B&C | 16.2601 | 2.1879 |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | !A1&A2&B1 | 5.3148 | 1.7922 |
| sky130_fd_sc_hd__xor2_1 | tt_svt_b00 | !A&!B | 3.1260 | 2.4228 |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | A0&A1&S | 8.1253 | 3.6745 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_svt_b00 | !A1_N&A2_N&B1&!B2 | 6.8828 | 4.8288 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | A | 6.2593 | 3.2584 |
| sky130_fd_sc_hd__buf_1 | tt_hsvt_b10 | A | 2.0737 | 2.0736 |
| sky130_fd_sc_hd__nand2_1 | tt_hsvt_b10 | A&B | 3.1297 | 0.8147 |
| sky130_fd_sc_hd__nand3_2 | tt_hsvt_b10 | A&B&C | 9.3890 | 1.2289 |
| sky130_fd_sc_hd__o21ai_1 | tt_hsvt_b10 | !A1&A2&B1 | 3.7770 | 1.2633 |
| sky130_fd_sc_hd__xor2_1 | tt_hsvt_b10 | !A&!B | 1.6947 | 1.2887 |
| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | A0&A1&S | 4.6954 | 2.0453 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_hsvt_b10 | A1_N&A2_N&!B1&B2 | 5.2015 | 3.6605 |
