# Build throughput

Made by `fatgate build --sample ci --jobs 2 --no-cache --bench` at commit 3e074f2d6612 on 2026-12-20 09:13 UTC.

Solve time is the time spent in ngspice commands (transients, operating points and sweeps), load time the time spent loading circuits and their models, and worker time the time from a session's checkout of a worker to its return. A kept circuit is a load that a worker skipped because it already held the same deck. The ratio is the wall time times the worker processes, divided by the summed solve time.

| figure | value |
|---|---|
| worker processes (`--jobs`) | 2 |
| cores the machine reports | 2 |
| simulations run | 3733 |
| simulations from the cache | 0 |
| table transients | 2160 |
| circuit loads | 232 |
| kept circuits | 360 |
| summed solve time (s) | 252.3 |
| summed load time (s) | 70.1 |
| summed worker time (s) | 327.3 |
| wall time (s) | 166.0 |
| wall time x workers / solve time | 1.32 |

| cell | corner | table transients | circuit loads | kept circuits | solve time (s) | worker time (s) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 90 | 8 | 15 | 11.5 | 14.4 |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | 90 | 8 | 15 | 3.9 | 6.3 |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | 180 | 16 | 30 | 8.1 | 12.9 |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | 270 | 29 | 45 | 36.0 | 46.2 |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | 450 | 39 | 75 | 27.8 | 40.9 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | 90 | 8 | 15 | 12.1 | 14.8 |
| sky130_fd_sc_hd__buf_1 | tt_hsvt_b10 | 90 | 8 | 15 | 3.9 | 6.5 |
| sky130_fd_sc_hd__nand2_1 | tt_hsvt_b10 | 180 | 16 | 30 | 7.4 | 12.1 |
| sky130_fd_sc_hd__nand3_2 | tt_hsvt_b10 | 270 | 29 | 45 | 34.1 | 42.8 |
| sky130_fd_sc_hd__o21ai_1 | tt_hsvt_b10 | 450 | 39 | 75 | 25.8 | 37.0 |

The fits, the ladder, its survey, the bench, the bias study and the device tables took 93.4 s of the 327.3 s of worker time.
