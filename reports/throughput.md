# Build throughput

Made by `fatgate build --sample ci --jobs 2 --no-cache --bench` at commit 56e041c310a8 on 2026-12-20 09:43 UTC.

Solve time is the time spent in ngspice commands (transients, operating points and sweeps), load time the time spent loading circuits and their models, and worker time the time from a session's checkout of a worker to its return. A kept circuit is a load that a worker skipped because it already held the same deck. The ratio is the wall time times the worker processes, divided by the summed solve time.

| figure | value |
|---|---|
| worker processes (`--jobs`) | 2 |
| cores the machine reports | 2 |
| simulations run | 9615 |
| simulations from the cache | 0 |
| table transients | 6120 |
| circuit loads | 563 |
| kept circuits | 1020 |
| summed solve time (s) | 782.4 |
| summed load time (s) | 196.0 |
| summed worker time (s) | 989.2 |
| wall time (s) | 498.3 |
| wall time x workers / solve time | 1.27 |

| cell | corner | table transients | circuit loads | kept circuits | solve time (s) | worker time (s) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 90 | 8 | 15 | 12.3 | 15.1 |
| sky130_fd_sc_hd__buf_1 | tt_svt_b00 | 90 | 8 | 15 | 3.9 | 6.4 |
| sky130_fd_sc_hd__nand2_1 | tt_svt_b00 | 180 | 16 | 30 | 8.1 | 12.9 |
| sky130_fd_sc_hd__nand3_2 | tt_svt_b00 | 270 | 29 | 45 | 35.9 | 46.0 |
| sky130_fd_sc_hd__o21ai_1 | tt_svt_b00 | 450 | 39 | 75 | 28.5 | 42.6 |
| sky130_fd_sc_hd__xor2_1 | tt_svt_b00 | 360 | 26 | 60 | 32.5 | 41.3 |
| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | 540 | 44 | 90 | 57.4 | 74.7 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_svt_b00 | 1080 | 94 | 180 | 171.0 | 207.0 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | 90 | 8 | 15 | 10.5 | 13.3 |
| sky130_fd_sc_hd__buf_1 | tt_hsvt_b10 | 90 | 8 | 15 | 3.9 | 6.5 |
| sky130_fd_sc_hd__nand2_1 | tt_hsvt_b10 | 180 | 16 | 30 | 7.5 | 12.2 |
| sky130_fd_sc_hd__nand3_2 | tt_hsvt_b10 | 270 | 29 | 45 | 32.6 | 43.4 |
| sky130_fd_sc_hd__o21ai_1 | tt_hsvt_b10 | 450 | 39 | 75 | 27.6 | 43.0 |
| sky130_fd_sc_hd__xor2_1 | tt_hsvt_b10 | 360 | 26 | 60 | 32.6 | 40.9 |
| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | 540 | 44 | 90 | 55.0 | 70.7 |
| sky130_fd_sc_hd__a2bb2o_1 | tt_hsvt_b10 | 1080 | 94 | 180 | 174.7 | 210.7 |

The fits, the ladder, its survey, the bench, the bias study and the device tables took 102.5 s of the 989.2 s of worker time.
