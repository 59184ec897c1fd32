# Build throughput

Made by `fatgate build --sample ci --jobs 2 --no-cache --bench` at commit 99044cd7450c on 2026-12-20 08:50 UTC.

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
| summed solve time (s) | 224.8 |
| summed load time (s) | 452.9 |
| summed worker time (s) | 681.8 |
| wall time (s) | 344.7 |
| wall time x workers / solve time | 3.07 |

| cell | corner | table transients | circuit loads | kept circuits | solve time (s) | worker time (s) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 90 | 8 | 15 | 9.5 | 15.3 |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | 90 | 8 | 15 | 3.3 | 10.1 |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | 180 | 16 | 30 | 7.1 | 22.9 |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | 270 | 29 | 45 | 31.2 | 103.4 |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | 450 | 39 | 75 | 27.2 | 143.9 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | 90 | 8 | 15 | 8.8 | 15.9 |
| sky130_fd_sc_hd__buf_1 | tt_hsvt_b10 | 90 | 8 | 15 | 3.2 | 10.1 |
| sky130_fd_sc_hd__nand2_1 | tt_hsvt_b10 | 180 | 16 | 30 | 6.7 | 26.0 |
| sky130_fd_sc_hd__nand3_2 | tt_hsvt_b10 | 270 | 29 | 45 | 30.0 | 102.1 |
| sky130_fd_sc_hd__o21ai_1 | tt_hsvt_b10 | 450 | 39 | 75 | 27.1 | 144.7 |

The fits, the ladder, its survey, the bench, the bias study and the device tables took 87.3 s of the 681.8 s of worker time.
