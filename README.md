# fatgate

fatgate builds threshold-voltage flavours of sky130 devices and `sky130_fd_sc_hd` cells from its own ngspice runs, following the study "Impact of Gate-Length Biasing on Threshold-Voltage Selection" (sections 3 and 4.1). A device is shifted by a parameter `dvt` added to the BSIM4 `delvto` expression of a copy of the kit's device subcircuit, and scaled in mobility by a second parameter `mu` on that copy's `mulu0`. Two pairs are fitted as the proof of the method, `nfet_01v8` to `nfet_01v8_lvt` and `pfet_01v8` to `pfet_01v8_hvt`. The study's fit moves `dvt` alone, and the proof's fit solves `dvt` and `mu` together. The seven flavours LLVT to HHVT form a ladder on threshold targets. SVT is the shipped cell and LVT is `nfet_01v8_lvt` with `pfet_01v8`. Every other rung shifts the nearest foundry device by `dvt` alone until its constant-current threshold meets a target spaced by half of the foundry step. A gate-length bias of 4, 6, 8 or 10% lengthens every transistor of a cell. One `fatgate` command drives libngspice in worker processes, measures and fits in Rust, and writes the shifted device file, the fits, the ladder, two-dimensional Id tables of the kit's devices with their model bins, the variant netlists, Liberty libraries and reports. `signoff` judges every written library, and `fatgate verify` judges what signoff does not. The reference manual is `doc/index.rst`, and `doc/design_review.rst` maps each finding of the design review to the test that covers it.

## Set-up

fatgate is built with cargo and runs from the project's root, the folder of a clone that holds `Cargo.toml` and `signoff/fatgate.toml`. Every command reads and writes its paths relative to that folder, and run from any other folder it stops before writing anything. The set-up below works in a shell whose HOME is empty, on a machine where rustup was installed for root. From the project's root:

```
export RUSTUP_HOME=/root/.rustup
export CARGO_HOME="$HOME/.cargo"
export PATH="$CARGO_HOME/bin:/root/.cargo/bin:$PATH"
export PDK_ROOT=/opt/pdk
cargo install --locked --path .
fatgate build --sample ci --jobs 4
```

| variable | purpose |
|---|---|
| `RUSTUP_HOME` | The folder that holds rustup's toolchains. Without it rustup looks in `$HOME/.rustup`, and cargo finds no toolchain under an empty HOME. |
| `CARGO_HOME` | cargo's own folder, which holds the downloaded crates and, in `bin`, the programs that `cargo install` writes |
| `PATH` | `$CARGO_HOME/bin` for `fatgate`, and `/root/.cargo/bin` for the `cargo` and `rustc` that rustup installed |
| `PDK_ROOT` | The folder that holds `sky130A` |
| `FATGATE_NGSPICE` | The path of `libngspice.so.0`, where the loader and the `lib` folder beside the `ngspice` binary do not find it. Set but empty, or naming a path that does not exist, it is an error. |

`cargo install --locked` builds with the versions in `Cargo.lock` and writes `fatgate` to `$CARGO_HOME/bin`. It is run again after every change of the sources. The build then characterises the CI sample, which is every catalogued cell at the corners `tt_svt_b00` and `tt_hsvt_b10`. `--jobs 4` holds it to four worker processes, where the default starts one for each core the machine reports.

The build reads these folders of the kit.

| folder under `$PDK_ROOT` | read by | for |
|---|---|---|
| `sky130A/libs.tech/combined` | fatgate, ngspice | The device models of `sky130.lib.spice` and the files it includes |
| `sky130A/libs.ref/sky130_fd_sc_hd/spice` | fatgate, `signoff extract` | The cell netlists |
| `sky130A/libs.ref/sky130_fd_sc_hd/lib` | fatgate | The tt Liberty, for the header and operating conditions |
| `sky130A/libs.ref/sky130_fd_sc_hd/lef` | fatgate | The cell areas |
| `sky130A/libs.ref/sky130_fd_sc_hd/gds` | `signoff extract` | The cell layouts |
| `sky130A/libs.tech/magic` | `signoff extract` | The extraction rules |
| `sky130_fd_sc_hdll/cdl`, `sky130_fd_sc_hdll/gds` | `signoff extract` | signoff's netlists and layouts of the kit's cells |

The build runs `signoff extract` for each cell that `build/extracted` lacks. `signoff extract` reads `sky130_fd_sc_hdll` beside `sky130A` even for hd cells, and against a kit copy without it the extraction of `sky130_fd_sc_hd__inv_4` failed with `there is no file $PDK_ROOT/sky130_fd_sc_hdll/cdl/*.cdl`. `signoff run` reads further views of the kit.

## Progress and results

Progress goes to stderr and results to stdout. The worker pool counts the jobs queued and finished across the whole run. On a terminal, `jobs: DONE of QUEUED` is rewritten on one line, and elsewhere it is printed as a line of its own every 25 finished jobs and once at the end. `build` prints a line for each cell and corner as it finishes, with its simulations, its simulations from the cache, its worker time and the time since the pool started. Its last line on stdout names every file it wrote.

## Internal power

Every written library carries internal energy in pJ, the capacitive load unit times the voltage unit squared. Each output pin has one `internal_power` group for each timing arc, with the arc's `related_pin` and `when`, and `rise_power` and `fall_power` for the output's edges on the delay tables' indices. A default arc's energy is the largest over its side states at each entry, as its delay is the slowest. Each input pin has one group for each side state in which it switches while the output holds, with that state's `when` and the input's edges over the slew index. inv_4, buf_1 and xor2_1 have no such state.

An energy is what the supplies give over the whole transition, less the leakage of the state before and after the input's 50% crossing over the same time, and less C x VDD^2 where the supply charges the load. It is a small difference of large terms, so it is taken only from runs in which every copy has settled within 0.1% of the supply from its rail, each copy on supply sources of its own. The table runs therefore go on until the heaviest copy of a load group has settled, while the load search and the group probes still stop at the last slew threshold. A table run that has not settled by its stop time fails its cell.

An output's transition ends where its output last enters that band, or at the end of the input ramp if that is later, and a held input's energy is taken to 1 ns after its ramp, because floating internal nodes go on charging in subthreshold for far longer. `fatgate verify power` takes the same windows from runs of the independently rewritten netlist through the ngspice binary, each edge from its own operating point, at fixed points between the index points. Each written energy must lie within 5% or 0.05 fJ of them, and the runs at two time steps must agree within 0.05 fJ. The floor stands over three times above the largest difference between the two steps over both CI libraries, 0.0149 fJ, which the reference manual gives with the run that made it.

## Test

```
.ci/run
```

`.ci/run` builds with `cargo build --release --locked` and runs `cargo test --release --locked` and the sample build. It then runs signoff's arcs check on the candidate library (`signoff run signoff/fatgate.toml --only arcs -v`), leaves out each cell that failed it with `fatgate exclude`, runs the rings of inv_4 and mux2i_1 at both corners with `fatgate rings --sample ci`, writes inv_4's ring at `tt_svt_b00` shifted by +17 mV with `fatgate osc synth --sample ci` and fits it on the five-point grid with `fatgate osc fit build/osc/synth.csv --grid ci --known build/osc/synth_shifts.csv`, and runs `fatgate verify all`, `fatgate pending --sample ci` and the whole `signoff run signoff/fatgate.toml` on the final library, and `fatgate histograms` on signoff's results. It then prints its wall time, the number of cores and `signoff/pending`. It sets `RUSTUP_HOME=/root/.rustup` and a `CARGO_HOME` inside the clone, so it runs with an empty HOME. It installs `patch` and `git` through apt-get when they are missing, and it stops before building when another tool or the kit is missing. It looks for `libngspice.so.0` beside the `ngspice` binary and in the system's library folders, without the loader cache, and passes its path on in `FATGATE_NGSPICE`.

## Release build

The release build characterises every catalogued cell at the 35 corners of the matrix, the seven rungs of the ladder at gate-length biases of 0, 4, 6, 8 and 10%, and judges the 35 libraries with `signoff/matrix.toml`. CI does not run it. From the project's root, after the set-up above, it is these commands in this order.

```
fatgate build --sample full
signoff run signoff/matrix.toml --only arcs -v > build/candidate.txt
fatgate exclude --sample full --from build/candidate.txt
signoff run signoff/matrix.toml
fatgate pending --sample full
fatgate matrix report
fatgate rings --sample full
fatgate verify rings
fatgate osc synth --sample full
fatgate osc fit build/osc/synth.csv --grid full --known build/osc/synth_shifts.csv
```

`fatgate build --sample full` puts every cell and corner of the matrix into one job queue, with the same progress lines as the CI sample, and sweeps the device tables of the full device sample as `fatgate devices --sample full` does. signoff's arcs check then runs on the candidate libraries, `fatgate exclude` leaves out each cell that it failed, and the whole `signoff run signoff/matrix.toml` judges the final libraries. A cell that misses at a matrix corner is left out of that corner's library and stands in `signoff/pending` as `matrix:liberty:CELL/CORNER/present` with its measured error. `fatgate pending --sample full` holds those rows to `build/excluded.txt`, while CI's `fatgate pending --sample ci` compares only the `fatgate:liberty:` rows. `fatgate matrix report` writes the matrix report from the 35 libraries. `fatgate rings --sample full` then runs the ring of every cell but buf_1 at every corner on those libraries, and `fatgate verify rings` holds each ring's current to its own run; a ring that misses stands in `build/rings_missed.txt` as `matrix:rings:CELL/CORNER`. `fatgate osc synth --sample full` writes thirteen rings at known shifts, and `fatgate osc fit` fits them on the full grid of shifts from -60 to +60 mV in steps of 10 mV.

`signoff/matrix.toml` is committed. `fatgate matrix config` writes it from `build/ladder.csv` and from the `[library]` and `[spice]` tables of `signoff/fatgate.toml`, and its first comment says so. It includes the locked `signoff/matrix.limits.toml`, and every corner but `tt_svt_b00` gives an `unlike_kit` reason that names its devices, their `dvt` and its bias. It is written again after a change of the ladder or of those tables, with the ladder from `fatgate fits`.

## Commands

| command | what it does |
|---|---|
| `fatgate build [--sample ci\|full] [--jobs N] [--no-cache] [--bench]` | Extracts missing cells, writes the shifted device file, fits both pairs, solves the ladder, surveys every rung, runs the inv_4 bench, sweeps the device tables of the sample, and characterises every cell of the sample at each of its corners into one Liberty a corner. `ci` (the default) builds `tt_svt_b00` and `tt_hsvt_b10` with the device tables at W = 1 um, and `full` builds the 35 corners of the matrix with the device tables of the full device sample. `--jobs` sets the number of worker processes (default the cores the machine reports), `--no-cache` runs every simulation afresh, and `--bench` writes the throughput report. |
| `fatgate fits [--jobs N] [--no-cache]` | Writes the shifted device file, both fits and the ladder alone. |
| `fatgate devices [--sample ci\|full] [--jobs N] [--no-cache]` | Sweeps the seven kit devices at every drawn length and bias into Id tables, with their Ion, Ioff, Vth and model bins, and writes the device report. `ci` (the default) sweeps W = 1 um, and `full` adds the cell widths 0.42 and 0.65 um of the 1.8 V n-channel devices. |
| `fatgate bench devices [--jobs N]` | Runs the full device sweep afresh, without the cache, and writes its throughput report. |
| `fatgate models` | Writes `build/models/fatgate_devices.spice` alone. |
| `fatgate netlists [--sample ci\|full]` | Writes the variant netlists of every cell of the sample at all 35 corners from `build/ladder.csv`, without simulating. |
| `fatgate rings [--sample ci\|full] [--stages N] [--jobs N] [--no-cache]` | Runs the rings of the sample at transistor level through the worker pool, on the variant netlists and the shifted device file as characterised, and times each ring's chain with OpenSTA (`sta/chain.tcl`) on the library that `build` wrote. OpenSTA's `report_power` (`sta/power.tcl`) then predicts each ring's mean supply current from the library's internal power, switching power and leakage. `ci` (the default) runs the rings of inv_4 and mux2i_1 at `tt_svt_b00` and `tt_hsvt_b10`, and `full` every cell but buf_1 at the 35 corners of the matrix. `--stages` sets the stages of each ring (default 11), and an even count or one under 3 is refused before anything runs. The command fails when a ring does not oscillate steadily, when its predicted period or its predicted current misses the ring's by more than 10%, when `report_power` gives no figures, or when a hand check fails. |
| `fatgate osc synth [--sample ci\|full] [--jobs N] [--no-cache]` | Runs rings at threshold shifts that are known and off the model grid, and writes them as a measurement file, `build/osc/synth.csv`, with the shift of each flavour in `build/osc/synth_shifts.csv`. `ci` (the default) is inv_4's ring at `tt_svt_b00` shifted by +17 mV at 25 C, and `full` adds inv_4 at every flavour, inv_4 at `tt_hsvt_b10`, mux2i_1 at `tt_svt_b00` and `tt_hsvt_b10`, and inv_4 at -40 and 125 C and at 1.62 V. |
| `fatgate osc fit FILE [--grid ci\|full] [--known FILE] [--jobs N] [--no-cache]` | Reads a measurement file with the columns `oscillator, cell, flavour, bias_pct, stages, vdd_v, temp_c, freq_hz, idd_a`, runs each distinct ring at every shift of the grid, and fits one threshold shift a flavour by least squares on ln f and ln I. `full` (the default) is the grid from -60 to +60 mV in steps of 10 mV, and `ci` the five shifts from -40 to +40 mV. The first row of each flavour is run again at its fitted shift. `--known` names the shifts that synth applied, and each fitted shift must then lie within 1 mV of its own. The command fails on a garbled file, naming the line, on a shift past the grid, on a direct run that misses the model, and on a known shift that is missed. |
| `fatgate verify [fits\|ladder\|devices\|liberty\|bias\|capacitance\|mapping\|leakage\|rings\|power\|all] [--cell CELL] [--corner CORNER]` | Runs the project's own checks on what the build wrote, through the ngspice binary, decks of its own and, where a shifted device runs, its own copy of the shifted devices. `fits` judges the two-parameter fit of both pairs, `ladder` holds every synthetic rung's threshold to its target, `liberty` reads every Liberty back, `bias` holds the variant netlists to an independent rewrite on lengths and delays, `capacitance` holds each written input capacitance to a direct run, `devices` plays the device tables back against direct operating points and holds their figures and bins to its own runs, `mapping` maps `synth/small.v` with Yosys onto every written library, `leakage` holds every written leakage state to direct runs of the independently rewritten netlist at two gmin values, `rings` holds each ring's mean supply current in `build/rings.csv` within 5% of an ngspice-binary run of a ring that verify builds by its own rule, `power` holds every written energy at fixed points between the index points to settled direct runs of that netlist at two time steps, and `all` (the default) runs the ten. `--cell` and `--corner`, each given once for every name, narrow `bias`, `leakage` and `power` to those cells and corners for the planted faults, and the other checks refuse them. |
| `fatgate histograms` | Reads signoff's `models/reference.CORNER.csv` and `report.json` under `build/signoff/fatgate/` and writes, for every cell and corner, a histogram of the error of each delay and slew entry against the kit and one against signoff's direct runs, with the report that gives their counts, medians and worst errors. |
| `fatgate exclude [--sample ci\|full] --from FILE` | Reads signoff's verbose output of the arcs check on the candidate library, removes each cell that a failed item names from its corner's Liberty, and adds its row, with signoff's message, to `build/excluded.txt`. The rows are `fatgate:liberty:CELL/CORNER/present` for `ci` and `matrix:liberty:CELL/CORNER/present` for `full`. |
| `fatgate pending [--sample ci\|full]` | Compares `signoff/pending` with `build/excluded.txt` for the sample's corners and rows (`fatgate:liberty:` for `ci`, `matrix:liberty:` for `full`), and fails on a row that names an accuracy gate, a fitted step or a fitted pair, and on a key that either file holds twice, with both line numbers. |
| `fatgate matrix config` | Writes `signoff/matrix.toml` from `build/ladder.csv` and the `[library]` and `[spice]` tables of `signoff/fatgate.toml`. |
| `fatgate matrix report` | Reads the libraries of all 35 corners under `build/lib/` and writes the matrix report and one picture a cell. A missing library, a library named for another corner, or a cell absent from a library without its row in `build/excluded.txt` stops it before anything is written. |
| `fatgate worker --folder DIR` | Hidden. One libngspice server, started by the build's worker pool and fed over a pipe. |
| `fatgate --version`, `fatgate help [COMMAND]` | Print the version, or the commands and each command's options with what they do and the values they accept. |

Every command except `worker` stops before writing anything when the current folder holds no `signoff/fatgate.toml` or no `Cargo.toml`. `build`, `fits`, `devices`, `bench`, `rings` and `osc synth` stop at once when `FATGATE_NGSPICE` is set but empty or names a path that does not exist, and `osc fit` stops there after reading its files. An unknown sample, an unknown check or a `--jobs` below 1 is refused with the values that are accepted.

## Outputs

Everything under `build/` is written by the commands above and is never committed. Each result file is written to a temporary name in its folder and renamed into place, so a run that is stopped leaves it whole or absent. Each Liberty's first comment names the fatgate version and the commit it was built from, and its `revision` names the version.

| path | contents |
|---|---|
| `models/fatgate_devices.spice` | The kit's device subcircuits copied as `fatgate_DEVICE`, each with `dvt=0 mu=1` on its subcircuit line, `+dvt` at the end of its `delvto` expression and `+ mulu0 = {mu}` after it |
| `extracted/CELL.spice` | The cell's netlist from `signoff extract` |
| `netlists/CORNER/CELL.spice` | The extracted netlist with the corner's shifts and bias, as characterised and as signoff simulates it, for all 35 corners |
| `lib/CORNER.lib` | The corner's Liberty, named `fatgate_hd_tt_025C_1v80_FLAVOUR_bBIAS`, with delays, slews, internal energy, input capacitance and leakage |
| `fits.csv` | Both pairs, each with the two-parameter fit (`dvt_v`, `mu`), its currents and errors, the one-parameter fit and the Ion-only shift |
| `ladder.csv` | Every rung of both channels, with its device, `dvt`, target and reached threshold |
| `bench.csv` | Rise, fall and mean delay of each inv_4 variant |
| `devices/DEVICE_wW_lL_bBB.csv` | One Id table of a kit device (`DEVICE` without `sky130_fd_pr__`) at width W, drawn length L and bias BB, with the columns `vgs_v`, `vds_v` and `id_a`. Vds is the outer and Vgs the inner loop, both from 0 to VDD in 10 mV steps. A p-channel table's voltages are negative, and `id_a` is the current into the drain terminal. |
| `devices/figures.csv` | For every table: Ion, Ioff at gmin 1e-15 and 1e-16, the constant-current abs(Vth) and BSIM4's own `vth` |
| `devices/bins.csv` | For every table: the model bin at the biased length with its limits, the bin at the drawn length, the crossing flag and the bin that ngspice reported |
| `bench/sky130_fd_sc_hd__inv_4.spice` | The bench's variant subcircuits |
| `excluded.txt` | One `fatgate:liberty:CELL/CORNER/present` row for each cell left out of a library, or `matrix:liberty:CELL/CORNER/present` in the full sample |
| `rings.csv` | From `fatgate rings`: each ring's cell, corner, stages and tie, its frequency, mean supply current, period, spread of periods and time step, OpenSTA's delays for a rising and a falling start and their sum, the error against the ring, the arc of the tied state and the arcs whose tables give OpenSTA's delays, its worker time, its verdict, and then `report_power`'s internal, switching and leakage power, the predicted current and its error against the ring |
| `rings_missed.txt` | One `fatgate:rings:CELL/CORNER` row (`matrix:rings:CELL/CORNER` in the full sample), with its measured error or failure, for each ring that missed |
| `rings/CELL.v`, `rings/CELL.spef` | The chain of each ring cell as Verilog, and its wires as SPEF |
| `rings/CORNER/CELL.tcl`, `rings/CORNER/CELL.txt` | The variables that `sta/chain.tcl` reads, and OpenSTA's output |
| `rings/CORNER/CELL.power.tcl`, `rings/CORNER/CELL.power.txt` | The same variables with those of `sta/power.tcl`, and OpenSTA's output with `report_power` |
| `reports/rings.md`, `reports/rings/CELL.svg` | Frequency, current, ring period, STA period and its error, spread and the arc OpenSTA took for each ring that passed, the rings that missed, both hand checks, and the current that `report_power` predicts for every ring with its hand sum, with the run that made them. The `full` sample adds a picture for each cell of its ring frequency and mean supply current against the rung, one line for each bias. |
| `osc/synth.csv`, `osc/synth_shifts.csv` | From `fatgate osc synth`: the synthetic measurement file, and the shift that each flavour's rows were run at |
| `osc/netlists/CORNER_SHIFTmV/CELL.spice` | The extracted netlist at the corner, with every device on its rung's `fatgate_` copy and the shift added to its `dvt` |
| `osc/curves.csv` | From `fatgate osc fit`: the frequency and current of every distinct ring of the file at every shift of the grid |
| `osc/fit.csv` | Each row's flavour, fitted shift, measured and model frequency and current, and its residuals in f and I |
| `reports/oscfit.md` | Each flavour's shift, standard error, rows, residuals, direct run and, with `--known`, its error, each row's residuals, and the temperatures of the file, each one outside -40 to 125 C marked as extrapolated, with the run that made them |
| `candidate.txt` | signoff's verbose output of the arcs check on the candidate library, written by `.ci/run` |
| `reports/fits.md` | Both fits of both pairs with their currents, thresholds, inverter edges, off-currents and drift under bias, with the run that made them |
| `reports/throughput.md` | With `--bench`: simulations, circuit loads, kept circuits, solve, load, worker and wall time, and each cell and corner's share, with the run that made them |
| `reports/throughput_full.md` | With `--sample full --bench`: the same figures for the release build of the 35 corners, with the run that made them |
| `reports/ladder.md` | Every rung's device, shift, target and reached threshold, its threshold, Ioff and Ion at every bias and cell width, and inv_4's delays, with the run that made them |
| `reports/bias.md` | inv_4's input capacitance and delays at SVT and LVT for every bias, with the run that made them |
| `reports/histograms.md`, `reports/histograms/CELL_CORNER_kit.svg`, `reports/histograms/CELL_CORNER_direct.svg` | From `fatgate histograms`: the error histograms of every cell and corner as SVG pictures, and the report with each one's count, median and worst error and the kit entries of zero or negative delay that give no relative error |
| `reports/leakage.md` | Every state of every catalogued cell on the kit's plain netlist against the kit Liberty's value, the medians, each cell's largest state at each written corner, and the consistency table of the kit's values (inv_1 to inv_16, nand2_1 to nand2_4, the kit's ff and ss values, the rail split of inv_4), with the run that made them |
| `reports/matrix.md`, `reports/matrix/CELL.svg` | From `fatgate matrix report`: for each cell and corner the mean delay at 53.1 ps and 5 fF, the mean and worst leakage state and the largest input capacitance, each also relative to `tt_svt_b00`, the leakage saved per picosecond of delay added by each step up the ladder and each bias step, and for each cell a picture of mean leakage against mean delay with the rungs joined at each bias, with the run that made them |
| `reports/devices.md` | Ion, Ioff, abs(Vth), BSIM4 vth and the bin of every table, the bin crossings, and the playback of `fatgate verify devices` where it covered the same tables, with the run that made them |
| `reports/device_throughput.md` | From `fatgate bench devices`: tables, points, loads, load, command and transfer time, wall time, points a second and the share of wall time inside ngspice, with the jobs and cores of the run |
| `cache/` | Stored simulation results, one file a key |
| `run/worker-K/` | The run folder and log of worker K |
| `verify/` | Decks, outputs and result CSVs of `fatgate verify` |
| `signoff/` | signoff's extraction folders and reports |

## Tools

| tool | used for |
|---|---|
| ngspice 45 | `libngspice.so.0` for the build's workers, from `FATGATE_NGSPICE`, else the loader's search, else the `lib` folder beside the `ngspice` binary, and the `ngspice` binary for `fatgate verify` |
| sky130A | The kit under `PDK_ROOT`, read for the combined models, the hd cell netlists, the tt Liberty header and the LEF |
| OpenSTA and Yosys | Read each written Liberty during `signoff run`. `fatgate rings` runs OpenSTA's `sta` from PATH, and `fatgate verify mapping` runs `yosys`. |
| `signoff` | The project's sign-off. It extracts the cells and judges every written library. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. |
| `patch`, `git` | Used by signoff's fault runs and by the report's run line |

## Crates

| crate | used for |
|---|---|
| clap | The command line |
| nom | The readers of the combined model file, cell netlists and the LEF, and the one Liberty reader of the kit's tt Liberty and the written libraries |
| rayon | Measurement of the copies of a cell transient in parallel, and the writing of the device tables, inside the parent process |
| libloading | Opening libngspice and its four entry points |
| sha2 | The cache key, the names of Liberty table templates and the digests of the device tables that `fatgate verify devices` played back |
| serde_json | Reading signoff's `report.json` in `fatgate histograms`, because a maintained JSON reader handles the escapes, numbers and nesting that a small reader of the project's own would have to be tested for. Its `float_roundtrip` feature reads each figure to the nearest double. |

| nalgebra | The least-squares step of `fatgate osc fit`, solved by the singular value decomposition of the Jacobian, and the standard error of each fitted shift |

No plotting crate is used, because a histogram is a few rectangles and labels that the project writes as SVG text itself.

## Committed samples

`liberty/tt_svt_b00.lib` and `liberty/tt_hsvt_b10.lib` are the two CI libraries as `fatgate build --sample ci` writes them, and signoff's `[[rebuilt]]` holds each to the CI rebuild. `reports/fits.md`, `reports/ladder.md`, `reports/bias.md`, `reports/devices.md`, `reports/leakage.md`, `reports/histograms.md`, `reports/throughput.md`, `reports/throughput_full.md`, `reports/device_throughput.md`, `reports/rings.md`, `reports/oscfit.md` and `reports/matrix.md` are copies of the reports under `build/reports/`, and the second line of each names the command, commit and date of the run that made it. The pictures under `reports/histograms/` and `reports/matrix/` come from the same runs as `reports/histograms.md` and `reports/matrix.md`.

## Rings

A ring is an odd number of stages of one cell at one corner, 11 by default, each stage driving the next stage's input and a wire of 1 fF. The side inputs are tied so that the cell inverts: nand2_1 with B high, nand3_2 with B and C high, o21ai_1 with A2 low and B1 high, xor2_1 with B high, mux2i_1 with A1 and S low, and a2bb2o_1 driven at A1_N with A2_N, B1 and B2 low. buf_1 gets no ring. Before anything runs, each ring's parity is checked from the output function in the library, so that an even count or a tie under which the cell does not invert is refused.

The transistor-level ring starts from nets that alternate from 0 V at n0, runs past the 14th rise of n0, and gives the frequency and the mean current of the VPWR and VPB supplies over the ten periods after the first three. The chain is the same stages opened at n0, written as Verilog with the side inputs as constants and with the same wires as SPEF. OpenSTA times it for a rising and a falling start, with each input slew set to the chain's own output slew until neither moves by 0.1 ps, and the sum of the two delays is the predicted period. It must lie within 10% of the ring's. `report_power` on the chain, under a clock of the predicted period with every stage switching twice a period and the ties held, gives the predicted current, its total power over VDD, which must lie within 10% of the ring's mean supply current. `fatgate verify rings` holds each ring's current within 5% of a run of the ngspice binary on a ring that it builds by its own rule. `reports/rings.md` is a copy of `build/reports/rings.md`, and its second line names the run that made it.

## Threshold fit

`fatgate osc fit` fits the threshold shift that a flavour's measured rings imply. A shift of s mV raises abs(Vth) of every transistor of the cell, n and p: each device calls the `fatgate_` copy of its rung's device with the rung's `dvt` plus s on the n channel and minus s on the p channel. On the p channel abs(Vth) moves by less than `dvt`. Each distinct ring of the file runs at every shift of the grid, ln f and ln I are interpolated in the shift by monotone cubic, and one shift per flavour is fitted to all of its rows. The first row of each flavour is run again at the fitted shift, and that run must lie within the change that 1 mV makes in the model. `fatgate osc synth` writes the project's own rings at known shifts as such a file, and CI fits it. The manual's section Threshold fit gives the design and the figures, and `doc/release-0.3.rst` is the release note.

## Pending list

`signoff/pending` lists every figure not yet met and every part not built yet, one row each with its reason. No release is tagged while it holds a row.
