# Build throughput

Made by `fatgate build --sample ci --jobs 2 --no-cache --bench` at commit e01bee7acff5 on 2026-12-20 04:33 UTC.

Solve time is the time spent in ngspice commands (transients, operating points and sweeps), load time the time spent loading circuits and their models, and worker time the time from a session's checkout of a worker to its return. A kept circuit is a load that a worker skipped because it already held the same deck. The ratio is the wall time times the worker processes, divided by the summed solve time.

| figure | value |
|---|---|
| worker processes (`--jobs`) | 2 |
| cores the machine reports | 2 |
| simulations run | 672 |
| simulations from the cache | 0 |
| table transients | 180 |
| circuit loads | 31 |
| kept circuits | 30 |
| summed solve time (s) | 168.0 |
| summed load time (s) | 28.8 |
| summed worker time (s) | 198.7 |
| wall time (s) | 101.0 |
| wall time x workers / solve time | 1.20 |

| cell | corner | table transients | circuit loads | kept circuits | solve time (s) | worker time (s) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | 90 | 7 | 15 | 31.0 | 37.0 |
| sky130_fd_sc_hd__inv_4 | tt_hsvt_b10 | 90 | 7 | 15 | 30.3 | 37.0 |

The fits, the ladder, its survey, the bench and the bias study took 124.8 s of the 198.7 s of worker time.
