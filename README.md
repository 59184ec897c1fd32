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

`.ci/run` builds with `cargo build --release --locked` and runs `cargo test --release --locked` and the sample build. It then runs signoff's arcs check on the candidate library (`signoff run signoff/fatgate.toml --only arcs -v`), leaves out each cell that failed it with `fatgate exclude`, and runs `fatgate verify all`, `fatgate pending --sample ci` and the whole `signoff run signoff/fatgate.toml` on the final library, and `fatgate histograms` on signoff's results. It then prints its wall time, the number of cores and `signoff/pending`. It sets `RUSTUP_HOME=/root/.rustup` and a `CARGO_HOME` inside the clone, so it runs with an empty HOME. It installs `patch` and `git` through apt-get when they are missing, and it stops before building when another tool or the kit is missing. It looks for `libngspice.so.0` beside the `ngspice` binary and in the system's library folders, without the loader cache, and passes its path on in `FATGATE_NGSPICE`.

## Commands

| command | what it does |
|---|---|
| `fatgate build [--sample ci] [--jobs N] [--no-cache] [--bench]` | Extracts missing cells, writes the shifted device file, fits both pairs, solves the ladder, surveys every rung, runs the inv_4 bench, sweeps the device tables of the sample, and characterises every cell of the sample at each of its corners into one Liberty a corner. `--jobs` sets the number of worker processes (default the cores the machine reports), `--no-cache` runs every simulation afresh, and `--bench` writes the throughput report. |
| `fatgate fits [--jobs N] [--no-cache]` | Writes the shifted device file, both fits and the ladder alone. |
| `fatgate devices [--sample ci\|full] [--jobs N] [--no-cache]` | Sweeps the seven kit devices at every drawn length and bias into Id tables, with their Ion, Ioff, Vth and model bins, and writes the device report. `ci` (the default) sweeps W = 1 um, and `full` adds the cell widths 0.42 and 0.65 um of the 1.8 V n-channel devices. |
| `fatgate bench devices [--jobs N]` | Runs the full device sweep afresh, without the cache, and writes its throughput report. |
| `fatgate models` | Writes `build/models/fatgate_devices.spice` alone. |
| `fatgate netlists [--sample ci]` | Writes the variant netlists of every cell of the sample at all 35 corners from `build/ladder.csv`, without simulating. |
| `fatgate verify [fits\|ladder\|devices\|liberty\|bias\|capacitance\|mapping\|leakage\|power\|all] [--cell CELL] [--corner CORNER]` | Runs the project's own checks on what the build wrote, through the ngspice binary, decks of its own and, where a shifted device runs, its own copy of the shifted devices. `fits` judges the two-parameter fit of both pairs, `ladder` holds every synthetic rung's threshold to its target, `liberty` reads every Liberty back, `bias` holds the variant netlists to an independent rewrite on lengths and delays, `capacitance` holds each written input capacitance to a direct run, `devices` plays the device tables back against direct operating points and holds their figures and bins to its own runs, `mapping` maps `synth/small.v` with Yosys onto every written library, `leakage` holds every written leakage state to direct runs of the independently rewritten netlist at two gmin values, `power` holds every written energy at fixed points between the index points to settled direct runs of that netlist at two time steps, and `all` (the default) runs the nine. `--cell` and `--corner`, each given once for every name, narrow `bias`, `leakage` and `power` to those cells and corners for the planted faults, and the other checks refuse them. |
| `fatgate histograms` | Reads signoff's `models/reference.CORNER.csv` and `report.json` under `build/signoff/fatgate/` and writes, for every cell and corner, a histogram of the error of each delay and slew entry against the kit and one against signoff's direct runs, with the report that gives their counts, medians and worst errors. |
| `fatgate exclude [--sample ci] --from FILE` | Reads signoff's verbose output of the arcs check on the candidate library, removes each cell that a failed item names from its corner's Liberty, and adds its row, with signoff's message, to `build/excluded.txt`. |
| `fatgate pending [--sample ci]` | Compares `signoff/pending` with `build/excluded.txt` for the sample's corners, and fails on a row that names an accuracy gate, a fitted step or a fitted pair, and on a key that either file holds twice, with both line numbers. |
| `fatgate worker --folder DIR` | Hidden. One libngspice server, started by the build's worker pool and fed over a pipe. |
| `fatgate --version`, `fatgate help [COMMAND]` | Print the version, or the commands and each command's options with what they do and the values they accept. |

Every command except `worker` stops before writing anything when the current folder holds no `signoff/fatgate.toml` or no `Cargo.toml`. `build`, `fits`, `devices` and `bench` stop at once when `FATGATE_NGSPICE` is set but empty or names a path that does not exist. An unknown sample, an unknown check or a `--jobs` below 1 is refused with the values that are accepted.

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
| `excluded.txt` | One `fatgate:liberty:CELL/CORNER/present` row for each cell left out of a library |
| `candidate.txt` | signoff's verbose output of the arcs check on the candidate library, written by `.ci/run` |
| `reports/fits.md` | Both fits of both pairs with their currents, thresholds, inverter edges, off-currents and drift under bias, with the run that made them |
| `reports/throughput.md` | With `--bench`: simulations, circuit loads, kept circuits, solve, load, worker and wall time, and each cell and corner's share, with the run that made them |
| `reports/ladder.md` | Every rung's device, shift, target and reached threshold, its threshold, Ioff and Ion at every bias and cell width, and inv_4's delays, with the run that made them |
| `reports/bias.md` | inv_4's input capacitance and delays at SVT and LVT for every bias, with the run that made them |
| `reports/histograms.md`, `reports/histograms/CELL_CORNER_kit.svg`, `reports/histograms/CELL_CORNER_direct.svg` | From `fatgate histograms`: the error histograms of every cell and corner as SVG pictures, and the report with each one's count, median and worst error and the kit entries of zero or negative delay that give no relative error |
| `reports/leakage.md` | Every state of every catalogued cell on the kit's plain netlist against the kit Liberty's value, the medians, and each cell's largest state at each written corner, with the run that made them |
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
| OpenSTA and Yosys | Read each written Liberty during `signoff run` |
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

nalgebra is not used yet and is not a dependency. No plotting crate is used, because a histogram is a few rectangles and labels that the project writes as SVG text itself.

## Committed samples

`liberty/tt_svt_b00.lib` and `liberty/tt_hsvt_b10.lib` are the two CI libraries as `fatgate build --sample ci` writes them, and signoff's `[[rebuilt]]` holds each to the CI rebuild. `reports/fits.md`, `reports/ladder.md`, `reports/bias.md`, `reports/devices.md`, `reports/leakage.md`, `reports/histograms.md`, `reports/throughput.md` and `reports/device_throughput.md` are copies of the reports under `build/reports/`, and the second line of each names the command, commit and date of the run that made it. The pictures under `reports/histograms/` come from the same run as `reports/histograms.md`.

## Pending list

`signoff/pending` lists every figure not yet met and every part not built yet, one row each with its reason. No release is tagged while it holds a row.
