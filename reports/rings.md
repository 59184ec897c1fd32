# Rings

Made by `fatgate rings --sample ci --stages 11 --jobs 6` at commit ba64810fc2ec on 2026-12-20 20:37 UTC.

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

## Ring current from the libraries

OpenSTA's `report_power` runs on each chain after its timing, under a propagated clock on the chain's input whose period is the predicted period, with an activity of 2 a period on the driven input and the output of every stage and the tied inputs held at their level with an activity of 0. The open end carries the first stage's pin and its wire, so the chain holds every net of the ring once. The total over VDD is the predicted current, which must lie within 10% of the ring's mean supply current.

| cell | corner | clock (ns) | internal (uW) | switching (uW) | leakage (pW) | predicted (uA) | ring (uA) | error (%) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 0.7972 | 270.122 | 473.927 | 64.18 | 413.36 | 412.96 | +0.10 |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | 2.3209 | 56.701 | 52.867 | 19.18 | 60.87 | 60.90 | -0.05 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | 1.0664 | 202.691 | 364.275 | 35.84 | 314.98 | 316.93 | -0.61 |
| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | 3.1384 | 41.355 | 39.944 | 9.90 | 45.17 | 45.79 | -1.37 |

One stage of each ring is also summed by hand as (E_rise + E_fall + C x VDD^2) / T plus its leakage, half the time in each state. Each energy comes from the tied state's own `internal_power` group at the stage's input slew and load in OpenSTA's paths, C is the stage's load of the rising edge (the next pin and 1 fF of wire) and T the clock's period. The sum of sky130_fd_sc_hd__inv_4 at tt_svt_b00, whose pin holds one energy group, must lie within 1% of OpenSTA's power of the same instance. The other rows are reported and not judged, because OpenSTA weights an output pin's groups by its own rule where the cell holds several.

| cell | corner | stage | energy group | E_rise (fJ) | E_fall (fJ) | C (fF) | leakage (pW) | hand sum (uW) | report_power (uW) | difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | x5 | `single` | 25.1071 | -5.5299 | 10.6013 | 5.83 | 67.6408 | 67.6408 | -0.00, passes |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | x5 | `!A1&!S` | 9.6519 | 1.5648 | 3.4427 | 1.74 | 9.6390 | 9.9607 | -3.23 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | x5 | `single` | 25.6123 | -5.9615 | 10.9001 | 3.26 | 51.5424 | 51.5424 | -0.00 |
| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | x5 | `!A1&!S` | 9.6198 | 1.2252 | 3.5174 | 0.90 | 7.0869 | 7.3908 | -4.11 |
