# Error histograms

Made by `fatgate histograms` at commit ba64810fc2ec on 2026-12-20 20:53 UTC.

Each picture counts the errors of one cell at one corner, where an error is fatgate's value over the reference value less one, in percent. Against the kit, the errors are those of every delay and slew entry (`cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`) that signoff's reference check wrote to `models/reference.CORNER.csv` beside the kit's entry of the same cell, arc, table and index. Against signoff's direct runs, they are those of every delay and slew item of signoff's arcs check, and the reference is the largest of signoff's ngspice values at the item's point. The largest is taken for a delay and a slew alike, because the table stands for the slowest side state that the arc's `when` allows. The median is that of the signed errors, and the worst error is the one of the largest magnitude, given with its sign. The bins of a picture all have one width, the widest of 1, 2 and 5 times a power of ten percent that still gives at least 10 bins, and never less than 0.01%. The first bin starts at the edge at or below the lowest error. A value on a bin edge is counted in the bin above it, so the largest value lies in the last bin. A cell and corner without entries stops the command before anything is written. The histogram paths are relative to `build/reports/`.

## Against the kit

| cell | corner | entries | median (%) | median of abs(error) (%) | worst (%) | worst entry | histogram |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | tt_svt_b00 | 14400 | +9.65 | 10.26 | -21.59 | A1_N-X@!A2_N&!B1&!B2 cell_fall index 0 0 | [histograms/sky130_fd_sc_hd__a2bb2o_1_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__a2bb2o_1_tt_svt_b00_kit.svg) |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | 900 | +10.42 | 10.42 | +19.94 | A-X rise_transition index 2 0 | [histograms/sky130_fd_sc_hd__buf_1_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__buf_1_tt_svt_b00_kit.svg) |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 831 | +0.87 | 2.91 | -37.18 | A-Y cell_fall index 14 5 | [histograms/sky130_fd_sc_hd__inv_4_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__inv_4_tt_svt_b00_kit.svg) |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | 7200 | +2.60 | 6.25 | -81.26 | A1-Y@A0&S cell_fall index 14 0 | [histograms/sky130_fd_sc_hd__mux2i_1_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__mux2i_1_tt_svt_b00_kit.svg) |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | 1800 | +9.05 | 9.19 | -43.48 | A-Y cell_fall index 14 0 | [histograms/sky130_fd_sc_hd__nand2_1_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__nand2_1_tt_svt_b00_kit.svg) |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | 2520 | +3.06 | 5.10 | +21.26 | C-Y cell_rise index 14 1 | [histograms/sky130_fd_sc_hd__nand3_2_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__nand3_2_tt_svt_b00_kit.svg) |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | 5400 | +3.18 | 10.11 | -104.35 | B1-Y@A1&A2 cell_fall index 14 0 | [histograms/sky130_fd_sc_hd__o21ai_1_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__o21ai_1_tt_svt_b00_kit.svg) |
| sky130_fd_sc_hd__xor2_1 | tt_svt_b00 | 3600 | +9.47 | 9.47 | +27.39 | B-X@A cell_fall index 14 0 | [histograms/sky130_fd_sc_hd__xor2_1_tt_svt_b00_kit.svg](histograms/sky130_fd_sc_hd__xor2_1_tt_svt_b00_kit.svg) |

These 9 entries have a kit delay of zero or less, so they give no relative error and stand outside the pictures and their figures.

| cell | corner | entry | fatgate (ps) | kit (ps) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 13 0 | -17.9805 | -18.4206 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 13 1 | -14.5421 | -15.1854 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 13 2 | -9.11595 | -9.83729 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 13 3 | -0.741252 | -2.22945 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 14 0 | -57.6329 | -53.7422 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 14 1 | -53.3902 | -49.6622 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 14 2 | -46.6837 | -42.9177 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 14 3 | -36.3108 | -33.3331 |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | A-Y cell_fall index 14 4 | -20.7094 | -18.4755 |

Corner tt_hsvt_b10 is not compared with the kit, because signoff's configuration sets `unlike_kit` for it and signoff's reference check leaves it out. The reason given is "HSVT rung of the flavour ladder with a 10% gate-length bias: every n-channel device is fatgate_nfet_01v8 with dvt +42.8 mV and every p-channel device fatgate_pfet_01v8_hvt with dvt -135.1 mV, the shifts that put each threshold half a foundry step above the shipped device's (build/ladder.csv), and every transistor is lengthened to 1.1 times its drawn length".

## Against signoff's direct runs

| cell | corner | items | median (%) | median of abs(error) (%) | worst (%) | worst item | histogram |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | tt_hsvt_b10 | 128 | -0.15 | 0.17 | +1.06 | slew/A1_N-X@!A2_N&!B1&B2/rise | [histograms/sky130_fd_sc_hd__a2bb2o_1_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__a2bb2o_1_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__a2bb2o_1 | tt_svt_b00 | 128 | -0.10 | 0.15 | +2.69 | slew/A1_N-X@!A2_N&!B1&!B2/rise/between | [histograms/sky130_fd_sc_hd__a2bb2o_1_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__a2bb2o_1_tt_svt_b00_direct.svg) |
| sky130_fd_sc_hd__buf_1 | tt_hsvt_b10 | 8 | -0.13 | 0.22 | +0.67 | slew/A-X/fall | [histograms/sky130_fd_sc_hd__buf_1_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__buf_1_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | 8 | -0.16 | 0.40 | +1.16 | slew/A-X/fall | [histograms/sky130_fd_sc_hd__buf_1_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__buf_1_tt_svt_b00_direct.svg) |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | 8 | -0.23 | 0.26 | -0.82 | slew/A-Y/rise/between | [histograms/sky130_fd_sc_hd__inv_4_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__inv_4_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 8 | -0.40 | 0.72 | -1.50 | slew/A-Y/rise/between | [histograms/sky130_fd_sc_hd__inv_4_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__inv_4_tt_svt_b00_direct.svg) |
| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | 64 | -0.07 | 0.10 | +1.04 | slew/A1-Y@!A0&S/fall | [histograms/sky130_fd_sc_hd__mux2i_1_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__mux2i_1_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | 64 | -0.07 | 0.10 | +1.60 | slew/A0-Y@!A1&!S/fall | [histograms/sky130_fd_sc_hd__mux2i_1_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__mux2i_1_tt_svt_b00_direct.svg) |
| sky130_fd_sc_hd__nand2_1 | tt_hsvt_b10 | 16 | -0.05 | 0.16 | -0.71 | slew/A-Y/fall/between | [histograms/sky130_fd_sc_hd__nand2_1_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__nand2_1_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | 16 | -0.12 | 0.20 | -0.69 | delay/B-Y/fall/between | [histograms/sky130_fd_sc_hd__nand2_1_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__nand2_1_tt_svt_b00_direct.svg) |
| sky130_fd_sc_hd__nand3_2 | tt_hsvt_b10 | 24 | -0.11 | 0.18 | +0.97 | slew/A-Y/fall/between | [histograms/sky130_fd_sc_hd__nand3_2_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__nand3_2_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | 24 | -0.14 | 0.21 | +1.25 | slew/B-Y/rise/between | [histograms/sky130_fd_sc_hd__nand3_2_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__nand3_2_tt_svt_b00_direct.svg) |
| sky130_fd_sc_hd__o21ai_1 | tt_hsvt_b10 | 48 | -0.09 | 0.17 | -1.15 | slew/B1-Y@A1&A2/rise/between | [histograms/sky130_fd_sc_hd__o21ai_1_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__o21ai_1_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | 48 | -0.10 | 0.12 | -1.56 | delay/B1-Y@!A1&A2/fall/between | [histograms/sky130_fd_sc_hd__o21ai_1_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__o21ai_1_tt_svt_b00_direct.svg) |
| sky130_fd_sc_hd__xor2_1 | tt_hsvt_b10 | 32 | -0.06 | 0.08 | -0.67 | slew/B-X@!A/fall | [histograms/sky130_fd_sc_hd__xor2_1_tt_hsvt_b10_direct.svg](histograms/sky130_fd_sc_hd__xor2_1_tt_hsvt_b10_direct.svg) |
| sky130_fd_sc_hd__xor2_1 | tt_svt_b00 | 32 | -0.07 | 0.11 | +1.05 | slew/A-X@!B/fall | [histograms/sky130_fd_sc_hd__xor2_1_tt_svt_b00_direct.svg](histograms/sky130_fd_sc_hd__xor2_1_tt_svt_b00_direct.svg) |
