# Fitted steps

Made by `fatgate build --sample ci` at commit ba64810fc2ec on 2026-12-20 20:36 UTC.

Each pair shifts the reference device through its fatgate_ copy until its Ion and Ioff match the target device. The study's fit, after its section 3, moves VTH0 alone by `dvt` and minimises the larger of the two logarithmic errors. The proof's fit adds `mu`, a factor on the mobility (`mulu0`), and solves both errors to under 0.1% by Newton iteration. The shift that matches Ion alone is given beside them. Currents are taken at 25 C and 1.8 V, Ioff at the drain terminal with the gate at its source's rail, and abs(Vth) by the constant-current method at 100 nA x W/L with abs(Vds) = 1.8 V.

Edges are the 50% delays of sky130_fd_sc_hd__inv_4 (extracted netlist) driving 5 fF from a straight ramp of 53.1 ps (20 to 80%). For the n-channel pair the fitted device replaces nfet_01v8 and the counterpart is the cell with nfet_01v8_lvt. For the p-channel pair the fitted device replaces pfet_01v8_hvt and the counterpart is the shipped cell. `fatgate verify fits` judges the proof's fit against 5% on both currents and 5% or 2 ps on each edge. The study's fit is reported, not judged.

| reference | target | W/L (um) | fit | dvt (mV) | mu | Ion error | Ioff error | abs(Vth) (mV) | abs(Vth) against the target (mV) | rise error | fall error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 0.65/0.15 | target | | | 346.87 uA | 1.6475 pA | 511.5 | | 46.40 ps | 20.31 ps |
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 0.65/0.15 | two parameters | -98.6 | 1.1024 | +0.0% | +0.0% | 494.5 | -17.0 | +0.9% (+0.41 ps) | +3.9% (+0.78 ps) |
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 0.65/0.15 | VTH0 alone | -103.4 | 1 | -2.9% | +3.1% | 494.0 | -17.5 | +1.0% (+0.46 ps) | +7.0% (+1.43 ps) |
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 0.65/0.15 | Ion alone | -129.2 | 1 | -0.0% | +101.1% | 468.1 | -43.4 | not run | not run |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | target | | | 133.73 uA | 1.5154 pA | 769.5 | | 47.03 ps | 27.20 ps |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | two parameters | -343.4 | 1.3779 | +0.0% | +0.0% | 813.6 | +44.1 | +2.4% (+1.12 ps) | -1.5% (-0.40 ps) |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | VTH0 alone | -298.9 | 1 | -11.3% | +12.8% | 794.1 | +24.6 | +7.8% (+3.68 ps) | -0.7% (-0.20 ps) |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 1/0.15 | Ion alone | -227.6 | 1 | +0.0% | +128.3% | 727.9 | -41.6 | not run | not run |

The proof's fit converged for sky130_fd_pr__nfet_01v8 in 2 and sky130_fd_pr__pfet_01v8 in 3 iterations.

## Off-currents

Drain and source currents with the gate at its source's rail, for the target device and both fits. The two fits match the target's drain current at 1.8 V only, so the rows at 0.9 and 0.1 V and the source currents show how far the match reaches. Where drain and source currents differ, the rest flows to the body.

| reference | device | abs(Vds) (V) | drain (pA) | source (pA) |
|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 1.8 | 1.6475 | 1.6348 |
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 0.9 | 0.5864 | 0.5755 |
| sky130_fd_pr__nfet_01v8 | sky130_fd_pr__nfet_01v8_lvt | 0.1 | 0.1892 | 0.1796 |
| sky130_fd_pr__nfet_01v8 | two-parameter fit | 1.8 | 1.6475 | 1.6345 |
| sky130_fd_pr__nfet_01v8 | two-parameter fit | 0.9 | 0.6857 | 0.6748 |
| sky130_fd_pr__nfet_01v8 | two-parameter fit | 0.1 | 0.1675 | 0.1579 |
| sky130_fd_pr__nfet_01v8 | one-parameter fit | 1.8 | 1.6982 | 1.6852 |
| sky130_fd_pr__nfet_01v8 | one-parameter fit | 0.9 | 0.7082 | 0.6973 |
| sky130_fd_pr__nfet_01v8 | one-parameter fit | 0.1 | 0.1729 | 0.1633 |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 1.8 | 1.5154 | 0.0046 |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 0.9 | 0.0128 | 0.0019 |
| sky130_fd_pr__pfet_01v8 | sky130_fd_pr__pfet_01v8_hvt | 0.1 | 0.0102 | 0.0006 |
| sky130_fd_pr__pfet_01v8 | two-parameter fit | 1.8 | 1.5156 | 0.1573 |
| sky130_fd_pr__pfet_01v8 | two-parameter fit | 0.9 | 0.0184 | 0.0075 |
| sky130_fd_pr__pfet_01v8 | two-parameter fit | 0.1 | 0.0099 | 0.0004 |
| sky130_fd_pr__pfet_01v8 | one-parameter fit | 1.8 | 1.7088 | 0.3506 |
| sky130_fd_pr__pfet_01v8 | one-parameter fit | 0.9 | 0.0280 | 0.0171 |
| sky130_fd_pr__pfet_01v8 | one-parameter fit | 0.1 | 0.0105 | 0.0010 |

## The proof's fit under bias

The fitted (`dvt`, `mu`) is kept, and both the fitted and the target device are lengthened by the bias. The fit is made at the drawn length only, so these rows show how far it holds at other lengths.

| reference | bias | Ion error | Ioff error | abs(Vth) against the target (mV) | rise error | fall error |
|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 4% | +1.0% | +24.1% | -26.5 | +0.9% (+0.41 ps) | +2.5% (+0.53 ps) |
| sky130_fd_pr__nfet_01v8 | 6% | +1.6% | +36.1% | -30.5 | +0.8% (+0.40 ps) | +1.9% (+0.40 ps) |
| sky130_fd_pr__nfet_01v8 | 8% | +2.1% | +47.6% | -34.1 | +0.8% (+0.40 ps) | +1.2% (+0.27 ps) |
| sky130_fd_pr__nfet_01v8 | 10% | +2.7% | +58.4% | -37.2 | +0.8% (+0.40 ps) | +0.6% (+0.14 ps) |
| sky130_fd_pr__pfet_01v8 | 4% | -4.2% | -10.5% | +65.7 | +4.7% (+2.27 ps) | -1.5% (-0.40 ps) |
| sky130_fd_pr__pfet_01v8 | 6% | -6.2% | -13.6% | +76.9 | +6.0% (+2.91 ps) | -1.4% (-0.40 ps) |
| sky130_fd_pr__pfet_01v8 | 8% | -8.3% | -16.5% | +88.1 | +7.3% (+3.59 ps) | -1.4% (-0.40 ps) |
| sky130_fd_pr__pfet_01v8 | 10% | -10.4% | -19.6% | +99.4 | +8.7% (+4.32 ps) | -1.4% (-0.40 ps) |
