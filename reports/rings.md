# Rings

Made by `fatgate rings --sample ci --stages 11 --jobs 2 --no-cache` at commit c37024ca51de on 2026-12-20 17:47 UTC.

Each ring is an odd number of stages of one cell at one corner, each stage driving the next stage's input and a wire of 1 fF, with the side inputs tied so that the cell inverts. The transistor-level ring runs the corner's variant netlist through the build's workers from nets that alternate from 0 V at n0, discards the first 3 periods at n0 and takes the frequency and the mean current of the VPWR and VPB supplies over the next 10. A ring whose 10 periods spread by more than 1% fails. OpenSTA times the same stages opened at n0, with constant side inputs and the same wires as SPEF, for a rising and a falling start, with each input slew set to the chain's own output slew until neither moves by 0.1 ps, and the two delays sum to the predicted period. The predicted period must lie within 10% of the ring's. The arc column names the arc whose tables give OpenSTA's delay at every stage of that output edge.

| cell | corner | stages | tie | frequency (GHz) | current (uA) | ring period (ns) | STA period (ns) | error (%) | spread (%) | frequency vs tt_svt_b00 (%) | current vs tt_svt_b00 (%) | arc OpenSTA took |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 11 | A driven | 1.2550 | 412.96 | 0.7968 | 0.7972 | +0.05 | 0.000 | +0.0 | +0.0 | rise: the only arc, fall: the only arc |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | 11 | A0 driven, A1 and S low | 0.4427 | 60.90 | 2.2589 | 2.3209 | +2.75 | 0.000 | +0.0 | +0.0 | rise: `!A1&!S`, fall: default or `!A1&!S` (equal tables) |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | 11 | A driven | 0.9418 | 316.93 | 1.0618 | 1.0664 | +0.44 | 0.000 | -25.0 | -23.3 | rise: the only arc, fall: the only arc |
| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | 11 | A0 driven, A1 and S low | 0.3342 | 45.79 | 2.9926 | 3.1384 | +4.87 | 0.000 | -24.5 | -24.8 | rise: `!A1&!S`, fall: default or `!A1&!S` (equal tables) |

## Hand checks

The hand sum of sky130_fd_sc_hd__mux2i_1's ring at tt_svt_b00 takes the `!A1&!S` tables of the tied state and settles both slews by repeating a rising and a falling stage, each loaded by the next stage's pin and the wire. It gives 114.63 ps rising and 91.65 ps falling at slews of 148.65 and 61.02 ps, so a period of 2.2691 ns, +0.45% from the ring's 2.2589 ns and -2.23% from OpenSTA's 2.3209 ns. The check allows 10% against the ring, and it passes.

The least current of sky130_fd_sc_hd__inv_4's ring at tt_svt_b00 is f x C x VDD plus the leakage, with f the ring's 1.2550 GHz, C the 116.61 fF of every net's wire and next pin, VDD 1.8 V, and each stage's leakage from the library, 0.830 pW with the driven input low and 10.840 pW with it high, taken half the time each. It is 263.43 uA, and the ring draws 412.96 uA, 1.568 times as much. The cell's own drain and internal capacitance and its crossing current come on top of the least current, and the check allows a ratio from 1 to under 2, which a doubled or halved current leaves; it passes.
