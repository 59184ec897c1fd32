# Leakage

Made by `fatgate build --sample ci` at commit 99044cd7450c on 2026-12-20 08:50 UTC.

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

| cell | states | median of abs(error) (%) |
|---|---|---|
| sky130_fd_sc_hd__inv_4 | 2 | 44.0 |
| sky130_fd_sc_hd__buf_1 | 2 | 136.3 |
| sky130_fd_sc_hd__nand2_1 | 4 | 25.4 |
| sky130_fd_sc_hd__nand3_2 | 8 | 54.5 |
| sky130_fd_sc_hd__o21ai_1 | 8 | 28.2 |

Over the 24 states of the library the median of abs(error) is 38.9%.

## Largest state of each cell

The state that leaks most, of each cell at each corner written, beside `cell_leakage_power`, the mean over all states.

| cell | corner | state | leakage (pW) | mean (pW) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A | 10.8401 | 5.8349 |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | !A | 2.7569 | 2.7569 |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | A&B | 5.4200 | 1.4538 |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | A&B&C | 16.2603 | 2.1879 |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | !A1&A2&B1 | 5.3147 | 1.7922 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | A | 6.2595 | 3.2585 |
| sky130_fd_sc_hd__buf_1 | tt_hsvt_b10 | A | 2.0737 | 2.0737 |
| sky130_fd_sc_hd__nand2_1 | tt_hsvt_b10 | A&B | 3.1297 | 0.8148 |
| sky130_fd_sc_hd__nand3_2 | tt_hsvt_b10 | A&B&C | 9.3890 | 1.2289 |
| sky130_fd_sc_hd__o21ai_1 | tt_hsvt_b10 | !A1&A2&B1 | 3.7770 | 1.2633 |
