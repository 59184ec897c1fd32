# Leakage

Made by `fatgate build --sample ci` at commit 483a6d3e7965 on 2026-12-20 09:34 UTC.

The specification compares the leakage of the unbiased standard flavour with the shipped values as a median on plain netlists. Every input vector of every catalogued cell is run on the kit's plain netlist (`sky130_fd_sc_hd.spice`) with the kit's devices, without shift or bias, at 25 C and 1.8 V, by the characteriser's own leakage job (gmin 1e-15, held to a run at 1e-16), and set against the kit Liberty's `leakage_power` value of the same `when`. The error is fatgate's value over the kit's, less one. The specification gives this comparison no bound, so it is reported here and judged nowhere.

## Against the kit

| cell | when | kit (pW) | fatgate (pW) | error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | !A | 1.5164 | 0.9001 | -40.6 |
| sky130_fd_sc_hd__inv_4 | A | 7.4091 | 10.9111 | +47.3 |
| sky130_fd_sc_hd__buf_1 | !A | 1.1810 | 2.7909 | +136.3 |
| sky130_fd_sc_hd__buf_1 | A | 1.1810 | 2.7909 | +136.3 |
| sky130_fd_sc_hd__nand2_1 | !A&!B | 0.0301 | 0.0620 | +106.3 |
| sky130_fd_sc_hd__nand2_1 | !A&B | 0.2796 | 0.2249 | -19.6 |
| sky130_fd_sc_hd__nand2_1 | A&!B | 0.2199 | 0.2168 | -1.4 |
| sky130_fd_sc_hd__nand2_1 | A&B | 7.9423 | 5.4557 | -31.3 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&!C | 0.0406 | 0.1184 | +191.8 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&C | 0.0737 | 0.1240 | +68.2 |
| sky130_fd_sc_hd__nand3_2 | !A&B&!C | 0.0633 | 0.1619 | +155.9 |
| sky130_fd_sc_hd__nand3_2 | !A&B&C | 0.7599 | 0.4499 | -40.8 |
| sky130_fd_sc_hd__nand3_2 | A&!B&!C | 0.0735 | 0.2018 | +174.7 |
| sky130_fd_sc_hd__nand3_2 | A&!B&C | 0.5963 | 0.4336 | -27.3 |
| sky130_fd_sc_hd__nand3_2 | A&B&!C | 0.4622 | 0.5046 | +9.2 |
| sky130_fd_sc_hd__nand3_2 | A&B&C | 14.3381 | 16.3669 | +14.1 |
| sky130_fd_sc_hd__o21ai_1 | !A1&!A2&!B1 | 0.0590 | 0.0808 | +37.1 |
| sky130_fd_sc_hd__o21ai_1 | !A1&!A2&B1 | 0.5413 | 0.3866 | -28.6 |
| sky130_fd_sc_hd__o21ai_1 | !A1&A2&!B1 | 0.3116 | 0.2251 | -27.7 |
| sky130_fd_sc_hd__o21ai_1 | !A1&A2&B1 | 2.8398 | 5.3500 | +88.4 |
| sky130_fd_sc_hd__o21ai_1 | A1&!A2&!B1 | 0.3116 | 0.2251 | -27.7 |
| sky130_fd_sc_hd__o21ai_1 | A1&!A2&B1 | 2.9319 | 2.8011 | -4.5 |
| sky130_fd_sc_hd__o21ai_1 | A1&A2&!B1 | 0.3116 | 0.2252 | -27.7 |
| sky130_fd_sc_hd__o21ai_1 | A1&A2&B1 | 1.0667 | 5.3482 | +401.4 |
| sky130_fd_sc_hd__xor2_1 | !A&!B | 9.5263 | 3.1780 | -66.6 |
| sky130_fd_sc_hd__xor2_1 | !A&B | 3.3900 | 3.1698 | -6.5 |
| sky130_fd_sc_hd__xor2_1 | A&!B | 1.6228 | 0.6292 | -61.2 |
| sky130_fd_sc_hd__xor2_1 | A&B | 2.5720 | 3.0132 | +17.2 |
| sky130_fd_sc_hd__mux2i_1 | !A0&!A1&!S | 0.5004 | 0.5122 | +2.3 |
| sky130_fd_sc_hd__mux2i_1 | !A0&!A1&S | 9.4009 | 3.0150 | -67.9 |
| sky130_fd_sc_hd__mux2i_1 | !A0&A1&!S | 0.6906 | 0.6670 | -3.4 |
| sky130_fd_sc_hd__mux2i_1 | !A0&A1&S | 11.5162 | 5.6346 | -51.1 |
| sky130_fd_sc_hd__mux2i_1 | A0&!A1&!S | 2.8692 | 3.1317 | +9.1 |
| sky130_fd_sc_hd__mux2i_1 | A0&!A1&S | 9.5910 | 3.1698 | -66.9 |
| sky130_fd_sc_hd__mux2i_1 | A0&A1&!S | 2.4123 | 5.6788 | +135.4 |
| sky130_fd_sc_hd__mux2i_1 | A0&A1&S | 10.1436 | 8.1818 | -19.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&!B1&!B2 | 2.3499 | 4.4492 | +89.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&!B1&B2 | 2.3499 | 4.4492 | +89.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&B1&!B2 | 2.3499 | 4.4492 | +89.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&!A2_N&B1&B2 | 1.6457 | 4.4489 | +170.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&!B1&!B2 | 7.6079 | 6.9194 | -9.0 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&!B1&B2 | 7.8802 | 6.9789 | -11.4 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&B1&!B2 | 8.1152 | 6.9520 | -14.3 |
| sky130_fd_sc_hd__a2bb2o_1 | !A1_N&A2_N&B1&B2 | 2.2078 | 4.6229 | +109.4 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&!B1&!B2 | 7.1336 | 3.0482 | -57.3 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&!B1&B2 | 7.4059 | 3.1077 | -58.0 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&B1&!B2 | 7.6408 | 3.0808 | -59.7 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&!A2_N&B1&B2 | 1.7335 | 0.7516 | -56.6 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&!B1&!B2 | 6.8308 | 6.9189 | +1.3 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&!B1&B2 | 7.1031 | 6.9784 | -1.8 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&B1&!B2 | 7.3381 | 6.9515 | -5.3 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N&A2_N&B1&B2 | 1.4307 | 4.6223 | +223.1 |

| cell | states | median of abs(error) (%) |
|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 44.0 |
| sky130_fd_sc_hd__buf_1 | 2 | 136.3 |
| sky130_fd_sc_hd__nand2_1 | 4 | 25.4 |
| sky130_fd_sc_hd__nand3_2 | 8 | 54.5 |
| sky130_fd_sc_hd__o21ai_1 | 8 | 28.2 |
| sky130_fd_sc_hd__xor2_1 | 4 | 39.2 |
| sky130_fd_sc_hd__mux2i_1 | 8 | 35.2 |
| sky130_fd_sc_hd__a2bb2o_1 | 16 | 57.7 |

Over the 52 states of the library the median of abs(error) is 44.0%.

## Largest state of each cell

The state that leaks most, of each cell at each corner written, beside `cell_leakage_power`, the mean over all states.

| cell | corner | state | leakage (pW) | mean (pW) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A | 10.8401 | 5.8349 |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | !A | 2.7569 | 2.7569 |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | A&B | 5.4200 | 1.4538 |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | A&B&C | 16.2603 | 2.1879 |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | !A1&A2&B1 | 5.3147 | 1.7922 |
| sky130_fd_sc_hd__xor2_1 | tt_svt_b00 | !A&!B | 3.1261 | 2.4229 |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | A0&A1&S | 8.1256 | 3.6746 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_svt_b00 | !A1_N&A2_N&B1&!B2 | 6.8826 | 4.8289 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | A | 6.2595 | 3.2585 |
| sky130_fd_sc_hd__buf_1 | tt_hsvt_b10 | A | 2.0737 | 2.0737 |
| sky130_fd_sc_hd__nand2_1 | tt_hsvt_b10 | A&B | 3.1297 | 0.8148 |
| sky130_fd_sc_hd__nand3_2 | tt_hsvt_b10 | A&B&C | 9.3890 | 1.2289 |
| sky130_fd_sc_hd__o21ai_1 | tt_hsvt_b10 | !A1&A2&B1 | 3.7770 | 1.2633 |
| sky130_fd_sc_hd__xor2_1 | tt_hsvt_b10 | !A&!B | 1.6950 | 1.2889 |
| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | A0&A1&S | 4.6957 | 2.0453 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_hsvt_b10 | !A1_N&A2_N&!B1&B2 | 5.2014 | 3.6607 |
