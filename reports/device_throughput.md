# Device sweep throughput

Made by `fatgate bench devices --jobs 2` at commit 26157248b553 on 2026-12-20 07:44 UTC.

The benchmark runs the full device sample afresh, without the cache. Time inside ngspice is the summed time of the circuit loads and of the commands (sweeps, operating points and `showmod`), as the parent measures each call. Transfer time is the summed time of sending the vectors back from the workers. The share is the time inside ngspice over the wall time times the worker processes.

| figure | value |
|---|---|
| worker processes (`--jobs`) | 2 |
| cores the machine reports | 2 |
| tables | 165 |
| table points | 7709565 |
| circuit loads | 10 |
| summed load time (s) | 2.3 |
| summed command time (s) | 54.1 |
| summed transfer time (s) | 1.4 |
| wall time of the sweep (s) | 30.1 |
| points a second | 256509 |
| share of wall time inside ngspice | 93.8% |
