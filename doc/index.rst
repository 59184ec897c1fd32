fatgate reference manual
========================

Design
------

fatgate applies the method of the study "Impact of Gate-Length Biasing on Threshold-Voltage Selection" (sections 3 and 4.1) to sky130A. A standard-threshold device is shifted until its on and off currents match a foundry flavour, which is the proof of the method. Synthetic flavours are placed on threshold targets midway between their neighbours, and gates are lengthened by at most 10% of drawn length. The plan is "fatgate architecture", and its review is "Design review of the fatgate architecture".

Shifted devices
~~~~~~~~~~~~~~~

The kit's device subcircuits compute their own ``delvto`` from corner and mismatch parameters, and ngspice ignores an unknown parameter on a subcircuit call without a message ("Design review of the fatgate architecture", P3). fatgate therefore copies each device subcircuit from the ``tt`` section of ``libs.tech/combined/sky130.lib.spice`` into ``build/models/fatgate_devices.spice`` under the name ``fatgate_DEVICE``. It makes three edits and nothing else.

.. list-table::
   :header-rows: 1

   * - line
     - edit
   * - subcircuit line
     - ``dvt=0 mu=1`` added
   * - the one braced ``delvto`` expression
     - ``+dvt`` appended inside the braces
   * - after that line
     - ``+ mulu0 = {mu}`` inserted, the line that the kit text carries commented out

The added term lies outside the kit's geometry factor, so ``dvt`` adds to VTH0 as it is, and ``mu`` multiplies the mobility ``u0`` of the BSIM4 instance. The copied devices are ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8``, ``pfet_01v8_hvt`` and ``pfet_01v8_lvt``. A variant netlist calls ``fatgate_nfet_01v8 ... dvt=0.042773``, and signoff includes the same file, so signoff simulates what fatgate characterised. The writer refuses a device subcircuit that already uses the name ``dvt``, ``mu`` or ``mulu0``, that has no braced ``delvto`` expression or more than one, or whose expression has a conditional at its top.

A negative ``dvt`` lowers the threshold of an n-channel device and raises ``abs(Vth)`` of a p-channel device. ``dvt`` moves a p-channel threshold by less than its own value, so every rung's shift is solved and never set equal to the wanted change.

Fitted pairs
~~~~~~~~~~~~

Two pairs are fitted at the geometry of inv_4's devices, ``nfet_01v8`` to ``nfet_01v8_lvt`` at W/L 0.65/0.15 um and ``pfet_01v8`` to ``pfet_01v8_hvt`` at 1.00/0.15 um. Ion is the drain current at abs(Vgs) = abs(Vds) = 1.8 V, and Ioff the drain terminal current at Vgs = 0 and abs(Vds) = 1.8 V, taken at gmin 1e-15 and 1e-16. The shifted device is the reference's ``fatgate_`` copy, and each trial sets ``dvt`` and ``mu`` by ``alterparam`` followed by ``reset``. A fault in the copies therefore reaches the fitted values. Two fits are made of each pair.

.. list-table::
   :header-rows: 1

   * - fit
     - parameters
     - method
     - role
   * - the study's fit
     - ``dvt`` (``mu`` = 1)
     - bisection on the sum of the two logarithmic errors, which minimises the larger of them, to 0.1 mV
     - reported, with the Ion-only shift beside it
   * - the proof's fit
     - ``dvt`` and ``mu``
     - Newton iteration on ``ln(Ion/Ion_target)`` and ``ln(Ioff/Ioff_target)`` with a Jacobian by differences, until each current lies within 0.1%, in at most 12 iterations
     - judged by ``fatgate verify fits``

A proof's fit that has not converged after 12 iterations fails with its last errors and writes no value. The figures below are from ``fatgate build --sample ci`` at commit 7319f78, as reported in ``reports/fits.md``. Edges are those of inv_4 at 5 fF and a 53.1 ps ramp. For the n-channel pair the fitted device replaces ``nfet_01v8`` and the counterpart is the cell with ``nfet_01v8_lvt``. For the p-channel pair the fitted device replaces ``pfet_01v8_hvt`` and the counterpart is the shipped cell.

.. list-table::
   :header-rows: 1

   * - pair and fit
     - dvt (mV)
     - mu
     - Ion error
     - Ioff error
     - abs(Vth) against the target (mV)
     - rise error
     - fall error
   * - n, two parameters
     - -98.6
     - 1.1024
     - +0.0%
     - +0.0%
     - -17.0
     - +0.9%
     - +3.9% (+0.78 ps)
   * - n, VTH0 alone
     - -103.4
     - 1
     - -2.9%
     - +3.1%
     - -17.5
     - +1.0%
     - +7.0% (+1.43 ps)
   * - n, Ion alone
     - -129.2
     - 1
     - -0.0%
     - +101.1%
     - -43.4
     - not run
     - not run
   * - p, two parameters
     - -343.4
     - 1.3779
     - +0.0%
     - +0.0%
     - +44.1
     - +2.4% (+1.12 ps)
     - -1.5%
   * - p, VTH0 alone
     - -298.9
     - 1
     - -11.3%
     - +12.8%
     - +24.6
     - +7.8% (+3.68 ps)
     - -0.7%
   * - p, Ion alone
     - -227.6
     - 1
     - +0.0%
     - +128.3%
     - -41.6
     - not run
     - not run

One VTH0 shift cannot fit the p-channel pair, because most of the off-current of ``pfet_01v8_hvt`` at this geometry is gate-induced drain leakage (1.515 pA at the drain against 0.0046 pA at the source in the same run), which a VTH0 shift does not move. ``mu`` is a fitting parameter, not a claim about the implant. The fitted p-channel device matches both currents but its constant-current threshold lies 44 mV above the target's, and its source leaks 0.157 pA where the target's leaks 0.0046 pA. The report gives the drain and source currents of the target and both fits at abs(Vds) of 1.8, 0.9 and 0.1 V, and the proof's fit at every bias. At 10% bias the p-channel proof's fit gives Ion -10.4%, Ioff -19.6% and an inv_4 rise +8.7% (+4.32 ps) against ``pfet_01v8_hvt`` at the same length. No library uses a fitted device.

The ladder
~~~~~~~~~~

The seven flavour names of the study are kept with its midway definitions (section 4.1, Table 2). SVT is the shipped cell (``nfet_01v8`` with ``pfet_01v8_hvt``) and LVT is ``nfet_01v8_lvt`` with ``pfet_01v8``, both called by their kit names. V_S and V_L are the constant-current thresholds (abs(Id) = 100 nA x W/L at abs(Vds) = 1.8 V) of a channel's SVT and LVT devices at the geometry of inv_4's devices, and D = V_S - V_L. Each synthetic rung is the nearest foundry device with VTH0 shifted by ``dvt`` alone, solved by bisection within a bracket of -0.6 to 0.6 V until its threshold lies within 0.1 mV of its target. Both ends of the bracket are run first, and a target outside them fails without a bisection. The shift stays fixed under bias, as an implant would.

.. list-table::
   :header-rows: 1

   * - flavour
     - target of abs(Vth)
     - device shifted
     - n dvt (mV)
     - p dvt (mV)
   * - LLVT
     - V_L - D/2
     - the LVT device
     - -44.68
     - +137.99
   * - LVT
     - V_L
     - none
     - 0
     - 0
   * - SLVT
     - V_S - D/2
     - the SVT device
     - -42.92
     - +138.28
   * - SVT
     - V_S
     - none
     - 0
     - 0
   * - HSVT
     - V_S + D/2
     - the SVT device
     - +42.77
     - -135.06
   * - HVT
     - V_S + D
     - the SVT device
     - +85.55
     - -265.43
   * - HHVT
     - V_S + 3D/2
     - the SVT device
     - +128.32
     - -391.11

The shifts are from ``fatgate build --sample ci`` at commit 7319f78, as reported in ``reports/ladder.md`` and written to ``build/ladder.csv``. In that run V_S, V_L and D are 598.0, 511.5 and 86.6 mV for the n channel and 769.5, 520.0 and 249.5 mV for the p channel, every synthetic rung lies within 0.09 mV of its target, and each took 9 to 13 bisections. The rungs are equally spaced at the bench geometry by construction. The report gives every rung's threshold, interval to the rung below, Ioff and Ion at every bias and at each width that the cells use. At 10% bias the intervals between rungs on one foundry device lie within 1.0 mV of each other in that run, but the interval from LVT to SLVT, where the device family changes, shrinks from 43.3 to 23.0 mV on the n channel and from 124.6 to 73.8 mV on the p channel ("Design review of the fatgate architecture", P7). The p-channel rungs SVT to HHVT all leak 1.511 to 1.515 pA at W = 1 um, the drain leakage of ``pfet_01v8_hvt``, so a higher p-channel threshold buys little leakage in these cells, while a 10% longer gate lowers SVT's to 0.880 pA.

Gate-length bias
~~~~~~~~~~~~~~~~

A bias lengthens every transistor of a cell to its drawn length times (1 + bias), for biases of 4, 6, 8 and 10%. Width, diffusion areas and perimeters and the extracted wiring stay as drawn. The variant writer (``src/flavour/netlist.rs``) replaces each shipped device by its rung's model and ``dvt`` and sets the new length in the instance's ``l=``, so ngspice selects the model bin when the netlist is loaded. A cell that holds any other device fails. Each corner's netlist is loaded fresh, and ``alter`` of ``l`` is never used, because across a model bin edge it fails and keeps the old result ("Design review of the fatgate architecture", P2). Where a loaded circuit must change length, as in the fits and the ladder survey, the length is a netlist parameter changed by ``alterparam`` and followed by ``reset``. ``tests/routes.rs`` ``length_crosses_a_bin_edge_by_parameter_and_reset`` compares that route with a fresh load across the 0.18 um edge.

The build writes the variant netlist of every catalogued cell at all 35 corners, seven flavours by five biases, to ``build/netlists/CORNER/CELL.spice``. Libraries are written for the CI corners only. ``fatgate netlists`` writes the same netlists again from ``build/ladder.csv`` without simulating.

``build/reports/bias.md``, committed as ``reports/bias.md``, gives inv_4 at SVT and LVT for every bias. In ``fatgate build --sample ci`` at commit 7319f78, a 10% bias raises inv_4's input capacitance by 6.0% at SVT and 5.1% at LVT, and its mean delay at 5 fF and 53.1 ps by 4.9% and 10.1%.

.. list-table::
   :header-rows: 1

   * - corner
     - input capacitance (fF)
     - rise (ps)
     - fall (ps)
   * - ``tt_svt_b00``
     - 9.601
     - 47.03
     - 27.20
   * - ``tt_svt_b10``
     - 10.179
     - 49.68
     - 28.20
   * - ``tt_lvt_b00``
     - 9.713
     - 36.44
     - 20.25
   * - ``tt_lvt_b10``
     - 10.205
     - 40.60
     - 21.83

Device tables
~~~~~~~~~~~~~

``fatgate devices`` sweeps the kit's devices, under their kit names, into two-dimensional Id tables ("fatgate architecture", section Measurements, Devices). A table holds one device at one width, drawn length and bias over Vgs and Vds from 0 to VDD in 10 mV steps with VDD included, at Vbs = 0 and 25 C. The ``ci`` sample, which ``fatgate build`` and CI sweep, holds W = 1 um alone. The ``full`` sample adds the cell widths of the 1.8 V n-channel devices.

.. list-table::
   :header-rows: 1

   * - device
     - VDD (V)
     - drawn L (um)
     - W (um), ``ci``
     - W (um), ``full``
   * - ``nfet_01v8``, ``nfet_01v8_lvt``
     - 1.8
     - 0.15, 0.17, 0.50
     - 1
     - 0.42, 0.65, 1
   * - ``pfet_01v8``, ``pfet_01v8_hvt``
     - 1.8
     - 0.15, 0.17, 0.50
     - 1
     - 1
   * - ``pfet_01v8_lvt``
     - 1.8
     - 0.35, 0.47, 1.00
     - 1
     - 1
   * - ``nfet_g5v0d10v5``, ``pfet_g5v0d10v5``
     - 3.3
     - 0.50, 0.55, 1.00
     - 1
     - 1

Each size is swept at biases of 0, 4, 6, 8 and 10%, so the ``ci`` sample has 105 tables and the ``full`` sample 165. The devices of one supply share one circuit, written from ``decks/sweep.sp``, in which each copy's length is ``{L*(1+bias)}`` and each copy's drain current passes a zero-volt source of its own. A p-channel copy keeps its source and body at ground and sees the gate and drain voltages negated by two controlled sources, so that one nested ``.dc`` gives every copy of the supply its table. One job runs for each supply and bias. It loads the circuit, sets the bias by ``alterparam`` and ``reset`` ("Design review of the fatgate architecture", P2 and R7), reads back each copy's model bin with ``showmod``, runs ``dc vgs 0 VDD 0.01 vds 0 VDD 0.01`` and takes every copy's current from memory. The sweep's own voltages must lie on the grid within 1 nV, with Vgs running fastest. An operating point at Vgs = 0 and abs(Vds) = VDD then gives BSIM4's own ``vth`` of each copy, and a second one at gmin 1e-16 gives the off-current that the gmin rule compares.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - Ion
     - abs(Id) at abs(Vgs) = abs(Vds) = VDD
   * - Ioff
     - abs(Id) at the drain terminal at Vgs = 0 and abs(Vds) = VDD, at gmin 1e-15. It must agree with the run at 1e-16 within 1% or 0.05 pA, whichever is larger (R3).
   * - abs(Vth)
     - The constant-current threshold at abs(Id) = 100 nA x W / L with the biased L, taken from the table's Vgs column at abs(Vds) = VDD, log-linear between points, by the ladder's code in ``src/device/threshold.rs``
   * - BSIM4 vth
     - abs of the instance's ``vth`` at Vgs = 0 and abs(Vds) = VDD, a second figure beside the constant-current one
   * - bin
     - The model bin at W and the biased length, from the combined model file, and the bin at the drawn length

A figure that cannot be taken fails its job and stops the run. The tables go to ``build/devices/DEVICE_wW_lL_bBB.csv`` with the columns ``vgs_v``, ``vds_v`` and ``id_a``, Vds as the outer loop. A p-channel table's voltages are negative, and ``id_a`` is the current into the drain terminal, so it is negative for a p-channel device too. The figures go to ``build/devices/figures.csv``, the bins to ``build/devices/bins.csv``, and the report to ``build/reports/devices.md``. The tables are not committed.

``src/device/table.rs`` reads a table back and interpolates it. ln(abs(Id)) is interpolated along Vgs and Id linearly along Vds, because a 0.2 V gate step missed direct runs by over 100% near threshold (R5). Between two currents of opposite sign, or where one is zero, as in the column Vds = 0, Id is interpolated linearly along Vgs. A point outside the table fails. A table must be square, on the 10 mV grid, in order and of one sign, or it fails with its file and line.

The bins come from the device's subcircuit in the combined model file (``src/kit/bins.rs``): the model that its transistor names and every ``.model`` of that name with its ``lmin``, ``lmax``, ``wmin`` and ``wmax``. ngspice takes a size as inside a bin when it lies within 1 nm of either limit or between them, and of several bins it takes the last one in the file, which in this kit has the shorter and narrower range. ``tests/devices.rs`` ``ngspice_takes_bins_as_the_rule_gives`` reads back ten sizes of ``nfet_01v8`` within a nanometre of bin limits and finds the rule's bin for each. Under ``ngbehavior=hsa``, which the workers set, this holds for sizes written as expressions. A size written as a number takes min <= size < max instead, so ``w=1 l=0.18`` lands in bin 31 where ``w={1} l={0.18}`` lands in bin 40 (``edge_bins_depend_on_how_sizes_are_written``). The two bins of an edge give currents within 1e-8 of each other there, so the choice moves no figure, and the sweep deck writes both sizes as expressions so that the rule holds. The bin read back from each instance must equal the bin that the rule gives, or the job fails.

In ``fatgate devices --sample full --jobs 8`` at commit 1253e7f, 64 of the 165 tables lie in another bin than their drawn length. The drawn lengths just below an edge cross at the biases that reach past it by more than 1 nm: 0.17 um at 8 and 10% (0.17 x 1.06 = 0.1802 um stays in its bin), 0.47 um at 8 and 10%, and 0.55 um at 10%. The drawn lengths that lie on an edge, 0.50 um of the 1.8 V devices and 1.00 um of ``pfet_01v8_lvt`` and the thick-oxide pair, sit in the shorter bin and cross at every bias, although the current at the edge itself is the same in either bin. A crossing can reverse the trend of a figure. ``pfet_01v8_hvt`` at 1/0.50 um leaks 28.1% more at 10% bias than at 0%, and ``nfet_01v8`` at 0.42/0.17 um gains Ion and Ioff from 6 to 8% bias, where the biased length enters bin 47.

``fatgate bench devices`` runs the ``full`` sample afresh, without the cache, and writes ``build/reports/device_throughput.md``, committed as ``reports/device_throughput.md``. It is a benchmark and gates nothing. ``fatgate bench devices --jobs 2`` under two cores (taskset) at commit 2615724 swept the 165 tables, 7 709 565 points, in 30.1 s with 10 circuit loads. That is 256 509 points a second, with 93.8% of the wall time inside ngspice (2.3 s of loads and 54.1 s of commands over two workers) and 1.4 s spent sending the vectors back.

The device report, ``build/reports/devices.md``, committed as ``reports/devices.md`` from ``fatgate devices --sample full`` at commit 2615724, gives every table's figures and bin, the crossings, and the playback of ``fatgate verify devices`` (Own checks). It sums the playback up only where ``build/verify/devices.csv`` covers exactly the tables of the run, each with the SHA-256 of its file as it is, and otherwise says that the playback has not been run on them. So the committed report comes from ``fatgate devices``, ``fatgate verify devices`` and ``fatgate devices`` again, the second sweep reading the cache.

Normal operation
----------------

``fatgate build --sample ci`` runs from the project's root with ``PDK_ROOT`` set. The CI sample is every cell of the catalogue, the eight cells of the Cells section, at the corners ``tt_svt_b00`` and ``tt_hsvt_b10``. The second is a synthetic rung on both channels with the largest bias, so CI runs the shifted devices and the longer gates in a written library. A corner is named ``tt_FLAVOUR_bBIAS``. The build's stages run in this order.

.. list-table::
   :header-rows: 1

   * - stage
     - reads
     - writes
     - code
   * - kit
     - the ``tt`` section of the combined models and the tt Liberty header, under ``$PDK_ROOT/sky130A``
     - nothing
     - ``src/kit/``
   * - extraction
     - the kit's layout, through ``signoff extract signoff/fatgate.toml CELL`` for each cell without a netlist
     - ``build/extracted/CELL.spice``
     - ``src/build.rs``
   * - shifted devices
     - the section's model files
     - ``build/models/fatgate_devices.spice``
     - ``src/flavour/devices.rs``
   * - fits and ladder
     - ``decks/pair.sp``, ``decks/threshold.sp``, the shifted devices, the geometry of the extracted inv_4's devices
     - ``build/fits.csv``, ``build/ladder.csv``
     - ``src/device/``
   * - ladder survey
     - ``decks/threshold.sp``, every rung at every bias and at each width the sample's cells use
     - nothing (held in memory)
     - ``src/device/rungs.rs``
   * - bench
     - ``decks/bench.sp``, the extracted inv_4, the ladder and both fits
     - ``build/bench/``, ``build/bench.csv``, ``build/reports/fits.md``, ``build/reports/ladder.md``
     - ``src/cell/bench.rs``, ``src/report/``
   * - bias study
     - ``decks/cell.sp``, the bench, inv_4 at SVT and LVT for every bias
     - ``build/reports/bias.md``
     - ``src/build.rs``, ``src/report/``
   * - device tables
     - ``decks/sweep.sp``, the kit's device models and bins
     - ``build/devices/``, ``build/reports/devices.md``
     - ``src/device/sweep.rs``, ``src/kit/bins.rs``, ``src/report/devices.rs``
   * - variant netlists
     - the extracted netlist, each corner's rung and bias
     - ``build/netlists/CORNER/CELL.spice`` for all 35 corners
     - ``src/flavour/netlist.rs``
   * - characterisation
     - ``decks/cell.sp``, the variant netlist
     - nothing (held in memory)
     - ``src/cell/characterise.rs``
   * - Liberty
     - the cell models, the tt header, the cell's area from the kit LEF
     - ``build/lib/CORNER.lib``
     - ``src/liberty/``
   * - exclusions
     - the cells whose characterisation failed
     - ``build/excluded.txt``
     - ``src/build.rs``
   * - candidate arcs (``.ci/run``)
     - signoff's arcs check on the libraries just written, ``signoff run signoff/fatgate.toml --only arcs -v``
     - ``build/candidate.txt``
     - signoff
   * - signoff exclusions (``fatgate exclude``)
     - ``build/candidate.txt``
     - ``build/lib/CORNER.lib`` less each cell that a failed arcs item names, and its row in ``build/excluded.txt``
     - ``src/exclude.rs``

Every command but ``worker`` runs from the project's root, the folder that holds ``signoff/fatgate.toml`` and ``Cargo.toml``, and stops before writing anything when started elsewhere, naming the folder it looked in. A ``FATGATE_NGSPICE`` that is set but empty, or that names a missing path, stops it too. Every file that the build, ``fatgate exclude`` and ``fatgate verify`` write as a result (Liberty, netlists, fits, ladder, reports, the excluded list, cache entries, the device file and verify's result tables) is written to a temporary name in its folder and renamed into place, so a run stopped part way leaves each file whole or absent. verify's decks and their logs are written plainly.

The build prints its progress to standard error: a line for each finished cell and corner with its simulations, its worker time and the time into the run, and ``jobs: DONE of QUEUED`` over every task of the run, rewritten in place on a terminal and as a plain line every 25 finished tasks and at the end otherwise. Its last line on standard output names every file it wrote.

A failed extraction, fit, ladder solve, survey or bench stops the build. The fits and both channels of the ladder share one job queue. The variant netlists of all corners are then written, and the survey, the bench with the bias study, the device tables and the characterisation of every cell at every corner run side by side on the pool's workers. A failed device job stops the build. ``fatgate fits`` runs the stages up to the fits and ladder alone. A cell whose characterisation fails at a corner is left out of that corner's library, its row ``fatgate:liberty:CELL/CORNER/present`` goes to ``build/excluded.txt``, and the build goes on. For each cell and corner the build prints the number of table transients, their worker time, the time step of each load group and the heaviest load, and at the end the number of simulations run.

After the build, ``.ci/run`` runs signoff's arcs check on the candidate libraries and ``fatgate exclude``, which leaves out each cell that the check failed and lists it in ``build/excluded.txt`` with signoff's message. ``fatgate verify all``, ``fatgate pending --sample ci`` and the whole ``signoff run signoff/fatgate.toml`` then judge the final libraries. A cell left out comes back by itself at the next build that passes it.

Release build
-------------

Release 0.2 asks for a library at every rung of the ladder and every bias. The release build characterises every catalogued cell at the 35 corners of the matrix, the seven rungs at biases of 0, 4, 6, 8 and 10%, and judges the 35 libraries with ``signoff/matrix.toml`` ("fatgate architecture", section The matrix). CI does not run it. Its commands run from the project's root in this order.

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``fatgate build --sample full``
     - characterises every cell at every corner of the matrix in one job queue, with the progress lines of the CI sample, and sweeps the device tables of the full device sample
   * - ``signoff run signoff/matrix.toml --only arcs -v > build/candidate.txt``
     - signoff's arcs check on the candidate libraries
   * - ``fatgate exclude --sample full --from build/candidate.txt``
     - leaves out each cell that the arcs check failed, with a row ``matrix:liberty:CELL/CORNER/present`` in ``build/excluded.txt``
   * - ``signoff run signoff/matrix.toml``
     - the whole sign-off of the final libraries
   * - ``fatgate pending --sample full``
     - holds the ``matrix:liberty:`` rows of ``signoff/pending`` to ``build/excluded.txt`` for the 35 corners
   * - ``fatgate matrix report``
     - writes the matrix report
   * - ``fatgate osc synth --sample full``
     - writes thirteen rings at known shifts as a measurement file (see Threshold fit)
   * - ``fatgate osc fit build/osc/synth.csv --grid full --known build/osc/synth_shifts.csv``
     - fits one shift a flavour to that file on the full grid of shifts, from -60 to +60 mV in steps of 10 mV

A cell that misses at a matrix corner is left out of that corner's library and stands in ``signoff/pending`` as ``matrix:liberty:CELL/CORNER/present`` with its measured error. signoff takes these rows as the configuration ``matrix``'s own, and ``fatgate pending --sample ci`` compares only the ``fatgate:liberty:`` rows, so neither run is disturbed by the other's rows. The 35 libraries are build results and are not committed.

``signoff/matrix.toml`` is committed, and ``fatgate matrix config`` writes it. It includes the locked ``signoff/matrix.limits.toml``, which holds the kind, the kit and the goal on the ``tt_svt_b00`` kit median error. It lists the 35 corners, each with the supply and temperature of the CI configuration's corners and its ``lib``, and the ``[library]`` and ``[spice]`` tables copied from ``signoff/fatgate.toml``. It holds no ``[[rebuilt]]`` and no ``[[fault]]``. Every corner but ``tt_svt_b00`` sets ``unlike_kit``, and the reason names the corner's devices, the ``dvt`` of each synthetic device from ``build/ladder.csv`` and the bias, in the words of the CI configuration's ``tt_hsvt_b10``. The file's first comment names the command and the files it was written from. It is written again after ``fatgate fits`` whenever the ladder or those two tables change.

Matrix report
~~~~~~~~~~~~~

``fatgate matrix report`` reads the libraries of all 35 corners with the project's Liberty reader and writes ``build/reports/matrix.md`` and one SVG picture a cell under ``build/reports/matrix/``, written as text by ``src/report/matrix.rs``. It gives, for each cell and corner, these figures, each also relative to the same cell at ``tt_svt_b00``.

.. list-table::
   :header-rows: 1

   * - figure
     - taken as
   * - mean delay
     - the mean of ``cell_rise`` and ``cell_fall`` over the cell's arcs at the bench's ramp of 53.1 ps (0.0531329 ns) and 5 fF, each interpolated bilinearly by the reader's ``Table::at``
   * - mean leakage, worst leakage
     - the mean and the largest of the cell's ``leakage_power`` states, the worst with its ``when``
   * - largest input capacitance
     - the largest ``capacitance`` of the cell's input pins, with the pin

The arcs are every timing group without ``when``, and every group with ``when`` whose related pin has no group without ``when``. A unate arc with several side states is written as a default arc without ``when`` followed by a conditional arc for each side state, and those repeat the default arc, while a split arc has conditional arcs alone. A table must lie on the axes ``input_net_transition`` and ``total_output_net_capacitance`` of its template.

For each step one rung up the ladder at a fixed bias, and each step one bias up at a fixed rung, the report gives the mean leakage saved divided by the mean delay added, in pW/ps. A step whose mean delay grows by less than 0.01 ps, the last digit that the report prints, gives no ratio, and its entry gives the delay change and the leakage saved instead. The picture of a cell plots its mean leakage, on a logarithmic scale, against its mean delay for the 35 corners, with the seven rungs joined at each bias. The report names the run that made it, and it says for each cell whether ``tt_hhvt_b10`` is the slowest and lowest-leakage corner, naming each corner that is slower or leaks less.

A missing library, a library whose name is not its corner's, a garbled table, a missing leakage state or a leakage state that is not positive stops the command before anything is written. A cell absent from a library is reported as left out only where ``build/excluded.txt`` holds its ``matrix:liberty:`` row, with that row's reason, and otherwise stops the command. ``tests/matrix.rs`` recomputes one row by hand from the small library ``tests/cases/matrix/small.lib``, whose slew and load lie between table points on both axes.

The release build ran at commit 59f5c60 as ``fatgate build --sample full --jobs 8 --bench`` on eight cores, under ``nice`` while CI runs and other builds shared the machine. It ran 159513 simulations with 9265 circuit loads in 5345 s of wall time and 42406 s of worker time, 1198 s a corner on average (1042 s at ``tt_hvt_b06`` to 1781 s at ``tt_slvt_b08``), about 20 core-minutes against the 7.4 measured for the CI sample on two unshared cores at commit 56e041c. Worker time counts a worker's wait for a core, so that figure holds the sharing, and the plan's 260 core-minutes for the matrix has not been measured on unshared cores. ``reports/throughput_full.md`` is that run's report. signoff's arcs check on the candidate libraries passed 13121 of 13122 items in 94 s. The miss was inv_4 at ``tt_lvt_b06``, whose falling delay between grid points at a slew of 1244 ps and 25.03 fF was 32.04 ps against 34.05 ps in ngspice, 2.01 ps short against a bound of 2 ps, and ``fatgate exclude --sample full`` left that cell out of that library. The whole ``signoff run signoff/matrix.toml`` then took 129 s and ended SIGNOFF OPEN, with lock, reference, logic (279 of 279), arcs (13110 of 13110) and goals passed and the liberty check open on that one row of ``signoff/pending``. Every library but that one holds all eight cells, and OpenSTA read every library in the liberty check.

``reports/matrix.md`` and ``reports/matrix/`` are ``fatgate matrix report`` of those libraries. At every cell ``tt_hhvt_b10`` is the slowest corner and the one of least mean leakage. For inv_4 at 5 fF and 53.1 ps, the mean delay runs from 25.17 ps at ``tt_llvt_b00`` to 65.07 ps at ``tt_hhvt_b10`` and the mean leakage from 7662 to 3.149 pW. The step from SVT to HSVT saves 0.047 to 0.056 pW of inv_4's leakage per picosecond added, and each step above HSVT 0.0021 to 0.013 pW, while a bias step at the same rungs saves 0.40 to 1.29 pW per picosecond, because the state with A high leaks the same 10.81 pW at HSVT, HVT and HHVT without bias and falls with bias to 6.26 pW at 10%. That is the ladder report's finding that the p-channel rungs above SVT leak alike, since ``pfet_01v8_hvt``'s off-current is mostly gate-induced drain leakage.

Throughput
----------

``fatgate build --bench`` writes ``build/reports/throughput.md``, committed as ``reports/throughput.md``: the run's simulations, table transients, circuit loads and kept circuits, the summed solve, load and worker time, the wall time, the workers and cores, the worker time and loads of each cell and corner, and the wall time times the workers divided by the summed solve time. It is a benchmark and gates nothing. The figures below are from ``fatgate build --sample ci --no-cache --jobs 2 --bench`` under two cores (taskset), before the stop, the kept circuits and the shared queue (commit 027931c, where the build printed 852 simulations in 412 worker-seconds) and after them (``fatgate build --sample ci --no-cache --jobs 2 --bench`` at commit e01bee7).

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - simulations run
     - 852
     - 672
   * - circuit loads
     - not counted
     - 31, and 30 kept circuits
   * - summed worker time (s)
     - 412
     - 198.7
   * - wall time (s)
     - 286.7
     - 101.0
   * - worker time of inv_4's table transients a corner (s)
     - 64.0 and 83.4
     - 27.6 and 28.3
   * - worker time of inv_4 a corner (s)
     - not counted
     - 37.0 and 37.0
   * - wall time x workers / solve time
     - not counted
     - 1.20

With the five cells and the device tables of the CI sample, ``fatgate build --sample ci --no-cache --jobs 2 --bench`` under two cores at commit 99044cd ran 3733 simulations, 2160 of them table transients, with 232 circuit loads and 360 kept circuits. It took 344.7 s of wall time and 681.8 s of worker time, of which 224.8 s were solves and 452.9 s circuit loads. A libngspice process loads each circuit more slowly than the last: in ``tests/engine.rs`` ``loads_grow_slower_within_one_worker`` the kit's models with one device loaded in 0.150 s on average over the first five loads of one worker and in 0.574 s over loads 44 to 48. A worker therefore retires after 16 loads at the end of the session that made them, and the pool starts a fresh one in a run folder of its own (``a_worker_retires_after_its_loads``). With that, the same build at commit 3e074f2 took 166.0 s of wall time and 327.3 s of worker time, of which 252.3 s were solves and 70.1 s loads, and the ratio of wall time times workers to solve time fell from 3.07 to 1.32. A helper's compilation shared those cores during that run. The cells took 120.7 s of worker time at ``tt_svt_b00`` and 113.2 s at ``tt_hsvt_b10``, nand3_2 and o21ai_1 about 40 s each (``reports/throughput.md``). Both runs wrote the same libraries. With all eight cells, the same build at commit 56e041c ran 9615 simulations with 563 circuit loads and 1020 kept circuits in 498.3 s of wall time and 989.2 s of worker time, 782.4 s of it solves and 196.0 s loads, a ratio of 1.27. The cells took 446.0 s of worker time at ``tt_svt_b00`` and 440.7 s at ``tt_hsvt_b10``, about 7.4 core-minutes a corner against the plan's 20, a2bb2o_1 alone 207 and 211 s.

With internal power, every table transient runs until its heaviest copy has settled, each table job first takes two operating points, and each input with a holding state gets runs of its own. ``fatgate build --sample ci --no-cache --jobs 2 --bench`` at commit 75435de, on two cores that other runs shared at a load average of about 8 to 9, ran 10983 simulations in 1007.2 s of wall time and 2003.5 s of worker time, 1709.3 s of it solves, and its table jobs took 1262.5 s of worker time. The same command with the binary built at commit ac48a68, run next in a copy of that tree at a load average that fell from about 8 to below 1, ran 9615 simulations in 561.0 s of wall time, 884.4 s of it solves, with 682.5 s of table jobs. The table jobs took 1.85 times as long and the cells' solve time 2.07 times, against the 1.8 times that the plan allows for the settled runs, but the two runs did not see the same load. inv_4, buf_1 and nand2_1 grew by 1.2 to 1.6 times in table-job time, and nand3_2, o21ai_1, xor2_1 and mux2i_1 by 1.8 to 2.2 times. Run job by job in one queue, so that both see the same load, inv_4's 15 by 15 table with loads to 500 fF took 1.28, 1.33 and 1.50 times as long settled as stopped at the last threshold in three runs of ``tests/power.rs`` ``settled_inv_4_table_keeps_every_delay_and_slew`` at commit 72b0d09, with every delay and slew the same bit for bit. By these figures the CI run, 2042 s at commit 56e041c, grows by the difference of the two builds' wall times, 446 s, and by the power check, which took 7 min 18 s on the same shared cores, and the ``swapped_energy`` fault adds its compilation, a build from the cache and an inv_4 check. That comes to about 49 minutes before the fault, so the plan's 45 minutes on two cores are at risk.

With ``--jobs 8`` on eight cores (``fatgate build --sample ci --no-cache --jobs 8 --bench`` at commit e01bee7) the same build took 59.5 s of wall time, and the ratio of wall time times workers to solve time was 2.87, because the CI sample holds fewer tasks than workers during the fits, the ladder and the bench. The stop alone saves 26.7% of the solve time of one inv_4 table at ``tt_svt_b00``, less than the 45% that the plan gives, because the runs of the lightest group must still wait for the end of slow input ramps (``tests/stop.rs``, printed by ``stop_at_the_last_crossing_leaves_the_inv_4_table``). In that test 353 of the 450 entries are bit-identical with and without the stop, and the others move by at most 1.6e-12 ps, because the stop's time sets a breakpoint in ngspice.

Decks
-----

Deck templates live in ``decks/`` as plain SPICE. A placeholder is a name in braces, ``{name}``, and a literal brace is doubled, so the SPICE expression ``{l*(1+b)}`` is written ``{{l*(1+{bias})}}``. A placeholder with no value, a value with no placeholder, a lone ``}``, an unclosed ``{`` or a name other than letters, digits and underscores fails with the template's name and line.

.. list-table::
   :header-rows: 1

   * - template
     - used for
     - placeholders
   * - ``decks/pair.sp``
     - both fits, with the shifted copy and the target each as an on device and three off devices at abs(Vds) of 1.8, 0.9 and 0.1 V
     - ``reference``, ``target``, ``target_call``, ``fitted``, ``preamble``, ``devices``, ``temp``, ``vdd``, ``rail``, ``sense``, ``width``, ``length``, ``drain_0``, ``drain_1``, ``drain_2``
   * - ``decks/threshold.sp``
     - the ladder's thresholds and the survey
     - ``title``, ``preamble``, ``devices``, ``temp``, ``params``, ``vdd``, ``body``
   * - ``decks/bench.sp``
     - the inv_4 bench
     - ``cell``, ``preamble``, ``devices``, ``subcircuits``, ``temp``, ``body``
   * - ``decks/cell.sp``
     - load search, tables, capacitance, leakage, input energy
     - ``cell``, ``corner``, ``purpose``, ``preamble``, ``devices``, ``netlist``, ``temp``, ``body``
   * - ``decks/ring.sp``
     - the transistor-level rings of ``fatgate rings``
     - ``cell``, ``stages``, ``corner``, ``tie``, ``preamble``, ``devices``, ``netlist``, ``temp``, ``body``

The preamble is the ``tt`` section's ``.param`` lines and an ``.include`` of each of its model files, read from ``sky130.lib.spice``. It is used in place of the ``.lib`` route, which is slower to load and gives the same currents ("Design review of the fatgate architecture", P4). Every template sets ``.option gmin=1e-15``, and ``decks/bench.sp`` and ``decks/cell.sp`` add ``klu reltol=1e-4 method=gear``. The leakage operating points switch to ngspice's Sparse 1.3 solver by ``option sparse`` before their first ``op``, because KLU left some of them out of balance (Leakage). A threshold is read from a ``.dc`` sweep of the gate in 1 mV steps from -0.9 to 1.8 V of abs(Vgs) at abs(Vds) = 1.8 V, as the first rise of abs(Id) through 100 nA x W/L, interpolated in ``ln(abs(Id))``. The sweep starts below zero so that a rung shifted to the end of the bracket still crosses. Ramps of the bench and the characteriser start at 20.3 ps, off the print grid, because a ramp corner on the grid aborted a probe's transient ("Design review of the fatgate architecture", P8). The decks of ``fatgate verify`` are written by ``src/verify/decks.rs`` and not from these templates.

Engine
------

``src/spice/ffi.rs`` opens libngspice through libloading, from ``FATGATE_NGSPICE``, else as ``libngspice.so.0`` through the loader's search, else from the ``lib`` folder beside the ``ngspice`` binary on PATH, and calls ``ngSpice_Init`` with SendChar, SendStat, ControlledExit and BGThreadRunning callbacks. Circuits are loaded with ``ngSpice_Circ``, commands go through ``ngSpice_Command``, and vectors are copied out with ``ngGet_Vec_Info``. A command fails when ngspice returns a nonzero status, prints a line that holds "error", "timestep too small" or "aborted", prints a stderr line that holds "could not find", "no such", "fatal" or "unknown", or calls ControlledExit.

libngspice holds global state and cannot be loaded twice in one process, so the build runs one worker process a core (``--jobs``, default the cores the machine reports). Each worker is ``fatgate worker --folder build/run/worker-K``, owns that run folder, and runs with HOME set to it, because ngspice reads ``.spiceinit`` from the working folder and from HOME. Before any circuit it sets ``num_threads=1`` and ``ngbehavior=hsa``, then reports its version. Workers are started as jobs need them, and every worker must report the same version line as the first.

.. list-table::
   :header-rows: 1

   * - line on the pipe
     - direction
     - meaning
   * - ``ready VERSION``
     - worker to parent
     - libngspice is open and set up
   * - ``load DECK``
     - parent to worker
     - free any earlier circuit and load this one
   * - ``reuse DECK``
     - parent to worker
     - keep the circuit the worker holds, which must be this deck, after ``destroy all`` and the clear below
   * - ``clear``
     - parent to worker
     - ``delete all``, then ``status``, which must list no stop condition
   * - ``command TEXT``
     - parent to worker
     - run one ngspice command
   * - ``take NAMES``
     - parent to worker
     - copy out these vectors, then ``destroy all``
   * - ``ok TEXT`` or ``fail TEXT``
     - worker to parent
     - the reply, with the vectors or the error and ngspice's lines

Text on the pipe is escaped so that each request and reply is one line. A failed job comes back with its name and ngspice's output. Its worker is stopped and the next job gets a new one. A worker that sees ControlledExit reports the failure and exits. A failed job is reported and never retried. ``tests/failures.rs`` runs an unknown model, a missing vector and a ControlledExit through the pool.

A job is a session that loads one circuit once and then alters it for each point, so ``reset`` is never run per point.

.. list-table::
   :header-rows: 1

   * - job
     - circuit loaded once
     - per point
   * - fit
     - the reference's ``fatgate_`` copy and the target, each as an on device and three off devices
     - ``alterparam`` of ``dvt``, ``mu`` and the length and ``reset`` for each new trial, then ``op`` at both gmin values
   * - ladder and survey
     - every rung of one channel
     - ``alterparam`` of the shift, width or length and ``reset``, then a ``.dc`` sweep of the gate
   * - bench
     - every inv_4 variant at 5 fF
     - ``alter`` of the input ``pwl``, ``tran``
   * - load search
     - one copy of the cell at 0.5 fF
     - ``alter`` of the load and of the input ``pwl``, ``tran``
   * - table rows
     - one copy of the cell for each of the five loads of a group, each on rail sources of its own
     - ``op`` with the input held low and high, then ``alter`` of the input ``pwl`` for both edges and all 15 slews, ``tran``
   * - input energy
     - one unloaded copy for each side state in which the input holds the output, each on rail and side-input sources of its own
     - ``op`` with the input held low and high, then ``alter`` of the input ``pwl`` for both edges and all 15 slews, ``tran``
   * - capacitance
     - one unloaded copy, for one side state
     - ``alter`` of the input ``pwl`` for each edge, ``tran``
   * - leakage
     - one copy for each input vector
     - ``op`` at gmin 1e-15, then at 1e-16

A worker keeps its circuit between sessions whose deck text is the same, and the session then sends ``reuse`` instead of ``load``. A kept circuit serves a session only when every value that earlier sessions changed by ``alter`` or ``option`` is set again before the session's first solve, and any other command (``alterparam``, ``reset``, ``set`` or one not recognised) ends the keeping. Decks with ``.save`` or ``.control`` lines are never kept. A failed session takes its worker and circuit with it, so the next one loads afresh. When a session needs a worker, it takes an idle one that holds its deck, else the one idle longest. The table job of one load group runs both edges and all 15 slews in sessions of five slews, so its worker loads the circuit once and keeps it for the other five sessions.

The pool never runs more than ``--jobs`` sessions at once. Each task takes a slot from one first-come queue before it starts, so the build runs the survey, the bench, the bias study and the characterisation of every cell and corner side by side, and their tasks share the workers like one job queue. A task that calls the pool again fails rather than wait for its own slot.

A result is stored in ``build/cache/KEY.vec``, written aside and renamed. The key is a SHA-256 over the cache format number (2), the ngspice version line, the deck text and every command of the session up to that result. Each ``.include`` and ``.lib`` line enters the key as the digest of its file and the files that file includes, up to eight deep, and not as its path, and the project's root folder in deck text and commands is replaced by a fixed token. A copied tree therefore finds its cache, and a session on a kept circuit has the same key as on a fresh load. A hit returns the stored vectors without a worker. A later miss in the same session loads the deck and replays its commands. A failed run is never stored, ``--no-cache`` neither reads nor writes the cache, and ``fatgate verify`` never reads it.

Stops and limits
~~~~~~~~~~~~~~~~

Every load-search run and group probe stops at its last crossing, and every table transient once its heaviest copy has settled. Before each ``tran`` the session clears the stop conditions and sets ``stop after N`` and ``stop when time > END when v(OUT) < LEVEL`` (``>`` for a rising output), where END is the end of the input ramp as written to its source, OUT the heaviest copy of the group and LEVEL its last slew threshold in a delay-only run and 0.1% of the supply from its final rail in a table run. The table run's energy is a small difference of large terms, and a run stopped at the last slew threshold left the heaviest copy's load with 80% of its charge: inv_4's rising energy at 300 fF came out negative ("Design review of the fatgate architecture", M3). The settled run's stop time is three times the group's settling time after the ramp, and only bounds the run. Every copy sees the same input and the heaviest crosses last. The stop waits for the end of the ramp, because at fast corners a light copy's output moves before the input's 50% point ("Design review of the fatgate architecture", F3), and the input's crossing times are taken from the ramp's corners, not from the input waveform. ngspice keeps every stop condition with the circuit until ``delete all``, so a rising run's condition would stop the next falling run at its first point (F1); the clear runs ``delete all`` and ``status`` before every run and fails if a condition is still listed.

The ``tran`` stop time is still the settling time of the run. A run whose last time point reaches it never met its stop condition, and its job fails with its name, never with a partial table. Every transient of the workers and of verify's decks carries ``stop after N``, with N four times the run's stop time divided by its maximum step, plus 100. A run that reaches N fails with its job's or deck's name and "reached its count limit". Operating points and ``.dc`` sweeps have fixed counts and carry no limit. No limit is set in seconds.

Measurements
------------

Conditions are the nominal voltage and temperature of the tt Liberty header, 1.8 V and 25 C. Thresholds are the header's.

.. list-table::
   :header-rows: 1

   * - figure
     - method
     - code
   * - Ion
     - Drain terminal current at ``abs(Vgs) = abs(Vds) = VDD``, source and body at their rail, one operating point. A current of the wrong sense fails.
     - ``src/device/pair.rs``
   * - Ioff
     - Drain terminal current at ``Vgs = 0``, ``abs(Vds) = VDD``, taken at gmin 1e-15 and again at 1e-16. The two must agree within 1% or 0.05 pA, whichever is larger, or the fit fails.
     - ``src/device/pair.rs``
   * - fitted shift
     - The root of the sum of both logarithmic errors, bracketed by eight probes from 50 mV, each double the last (to 6.4 V), then bisected to 0.1 mV. The off-current 300 mV past the fit, toward a higher threshold, is reported as the floor that no shift moves.
     - ``src/device/fit.rs``
   * - input ramp
     - A straight ramp of full swing over the slew divided by the span of the slew thresholds (0.6), starting at 20 ps.
     - ``src/cell/characterise.rs``
   * - delay
     - From the input's crossing of its threshold (50%) to the output's (50%). Crossings are interpolated linearly, and the output is searched from where the input leaves its rail by 1% of the swing, so a negative delay is kept.
     - ``src/cell/measure.rs``
   * - slew
     - Time between the output's 20% and 80% crossings, searched after the ramp starts.
     - ``src/cell/measure.rs``
   * - input capacitance
     - Charge drawn from the input source over the whole transient, divided by VDD, for a rising and a falling input at the middle slew of the index, output unloaded. The largest over all side states is kept for each edge.
     - ``src/cell/characterise.rs``
   * - leakage
     - Power summed over all sources of one copy (the four rails and every input), ``-sum(V*I)``, at gmin 1e-15 and 1e-16, solved with Sparse 1.3. The two must agree within 1% or 0.05 pA after division by VDD. A total of zero or less fails, and so does a copy whose source currents do not sum to zero within 1% of the largest or 0.01 pA, whichever is larger.
     - ``src/cell/characterise.rs``
   * - output energy
     - The energy drawn from the VPWR and VPB sources of one copy from the start of the table run to the end of its transition, less the leakage of the state before the input's 50% crossing up to that crossing and of the state after it over the rest, less VDD times the load times the swing the load made where the output rises. The transition ends where the output last enters the band within 0.1% of the supply from its final rail, or at the end of the input ramp if that is later, because floating internal nodes go on charging for far longer. Each copy has rail sources of its own. The run goes on until the heaviest copy of the group has settled, and a copy that stands outside the band at the end fails its job. Each state's leakage is the supply power of an operating point of the same deck with the input held at that level. Written in pJ, for the output's rise and fall.
     - ``src/cell/characterise.rs``
   * - input energy
     - The same energy, less the same leakage, drawn while an input switches in a side state in which the output holds, from the start of the run to 1 ns after the input ramp, at every slew of the index and both edges. One unloaded copy for each such side state sits on rails and side inputs of its own, and the output must stand within 0.1% of the supply from its rail at the start and at the end. The step is the lightest load group's and at most a fortieth of the ramp, because the energy is a small charge that the ramp itself moves.
     - ``src/cell/characterise.rs``
   * - logic
     - One copy of the cell for each input vector, each input at its rail and the output unloaded, one operating point. An output within a tenth of the supply of a rail is that level, and any other voltage fails the cell.
     - ``src/cell/characterise.rs``, ``src/cell/logic.rs``
   * - function
     - From the truth table, the smaller of the sum of products of the high vectors and the negated sum of products of the low vectors, each the cover with the fewest products and literals among all subsets of prime implicants, counted in literals and then in negations
     - ``src/cell/logic.rs``
   * - arcs
     - For each input, every side state of the other inputs in which that input moves the output, with the sense it moves it in. An input whose sense depends on a side state gets one arc for each side state, written with its ``when`` and its own sense, never one ``non_unate`` arc ("Design review of the fatgate architecture", R4).
     - ``src/cell/logic.rs``
   * - unate arc
     - An arc with one sensitising side state is written once, without ``when``. An arc with several is written as one conditional arc for each side state, with its ``when`` and ``sdf_cond``, and one default arc without ``when`` that carries, entry by entry, the slowest delay, the largest output slew and the largest energy over the states. They may come from different states ("Design review of the fatgate architecture", M1 and M6).
     - ``src/cell/characterise.rs``

Cells
~~~~~

The catalogue (``src/cell/catalogue.rs``) names each cell of the library with its signal pins as the kit's netlist names them. The build derives each cell's function and arcs from its own truth table at each corner, by the logic, function and arcs rows above, so no function is read from a kit Liberty. signoff's logic check then compares the written function with the cell's transistors.

.. list-table::
   :header-rows: 1

   * - cell
     - inputs
     - output
     - function as written
     - arcs and side states
   * - ``sky130_fd_sc_hd__inv_4``
     - A
     - Y
     - ``!A``
     - 1
   * - ``sky130_fd_sc_hd__buf_1``
     - A
     - X
     - ``A``
     - 1
   * - ``sky130_fd_sc_hd__nand2_1``
     - A, B
     - Y
     - ``!(A&B)``
     - 2
   * - ``sky130_fd_sc_hd__nand3_2``
     - A, B, C
     - Y
     - ``!(A&B&C)``
     - 3
   * - ``sky130_fd_sc_hd__o21ai_1``
     - A1, A2, B1
     - Y
     - ``(!A1&!A2)|!B1``
     - 5, B1 under three side states
   * - ``sky130_fd_sc_hd__xor2_1``
     - A, B
     - X
     - ``(A&!B)|(!A&B)``
     - 4, each input split by the other into a positive and a negative arc
   * - ``sky130_fd_sc_hd__mux2i_1``
     - A0, A1, S
     - Y
     - ``!((A0&!S)|(A1&S))``
     - 6, A0 and A1 under two side states each, S split into a negative arc when A1 is high and a positive one when A0 is high
   * - ``sky130_fd_sc_hd__a2bb2o_1``
     - A1_N, A2_N, B1, B2
     - X
     - ``(!A1_N&!A2_N)|(B1&B2)``
     - 12, three side states for each input

The eight cells make the plan's 34 pairs of arc and side state. The functions and counts are those that ``fatgate build --sample ci`` wrote at both CI corners at commit 99044cd for the first five and at commit 483a6d3 for all eight. a2bb2o_1 crosses at its output long after its inputs move, because its inputs pass two stages, so the settling time of a load group counts the probe's slowest delay as well as three times its slowest output slew. Without the delay, the lightest group of a2bb2o_1 stopped at 303 ps before its heaviest copy crossed.

OpenSTA 3.1.0 takes a conditional arc wherever the side inputs of the cell are constant, as in a tied ring stage, and the default arc elsewhere. ``tests/sta.rs`` ``tied_side_input_takes_its_conditional_arc_each_way`` times mux2i_1 from A0 with S tied low and A1 tied each way in both committed samples, and each edge's delay must equal the conditional table of the tied state at 53.1 ps and 5 fF within 2e-6 ns. Where side inputs switch, the default arc's envelope is pessimistic for the faster states. signoff's reference check compares every arc, conditional ones included, with the kit's single arc. With the libraries of ``fatgate build --sample ci`` at commit 3d89d24, ``signoff run signoff/fatgate.toml --only lock,liberty,logic,arcs,reference,rebuilt`` passed 750 of 750 arcs items and gave a ``tt_svt_b00`` kit median error of 8.685%, against 7.452% with one arc per input in ``.ci/run`` at commit 56e041c. The bound is 10%.

Every leakage operating point checks that its source currents balance ("Design review of the fatgate architecture", M2). With ``klu`` as the decks set it, ngspice left some states out of balance, while the leakage power barely moved, because the error sat in the currents of the 0 V sources. In ngspice-binary runs of the kit's plain xor2_1 at ``!A&B`` with the product's preamble and options, the source currents summed to -1.5028 pA at gmin 1e-15 against a largest current of 1.5110 pA, and to 0.0000 pA with ``klu`` removed alone. Changing ``abstol``, ``vntol``, ``reltol`` or ``bypass`` left every current unchanged to 12 digits, and with the output held at 1.8 V no node floats. An off p-channel device drives 1.499 pA of gate-induced drain leakage into an internal node, which KLU held at 1.79e-11 V so that the on n-channel device below it carried only 0.0128 pA to VGND, where Sparse 1.3 held it at 2.12e-9 V and the device carried 1.515 pA. The same runs through the worker, under ``ngbehavior=hsa``, gave -8.07 pA at gmin 1e-16, and a2bb2o_1's state A1_N&!A2_N&!B1&!B2 gave -0.108 pA against 1.621 pA. The states' leakage moved from 3.1698 to 3.1696 pW (xor2_1) and from 3.0482 to 3.0479 pW (a2bb2o_1). Over the plain netlists and the variant netlists of all eight cells at the 35 corners, as ``fatgate build --sample ci`` at commit 3d89d24 wrote them, 1872 states in all, 97 states failed the balance under KLU at gmin 1e-15 and none under Sparse 1.3, and the power of no state moved by more than 0.60 fW. These runs were made by scripts outside the repository. Why KLU settles there was not found, and a two-device circuit with the same leakage path balanced under it. ``tests/balance.rs`` runs both states of the kit's plain netlists through one worker and holds them to the balance, and ``src/cell/measure.rs`` tests the rule just inside and outside each limb.

The leakage report, ``build/reports/leakage.md``, committed as ``reports/leakage.md``, runs every input vector of every catalogued cell on the kit's plain netlist with the kit's devices at ``tt_svt_b00`` conditions, by the same leakage job, and sets each state against the kit Liberty's ``leakage_power`` value of the same ``when``. The ``when`` is read as a vector, so the order of its literals does not matter. The specification compares these as a median and gives no bound, so the report gives each state's error, the median of abs(error) for each cell and over the library, and judges nothing. It also gives the state that leaks most of each cell at each written corner. In ``fatgate build --sample ci`` at commit 483a6d3, with all eight cells, the median of abs(error) over the 52 states was 44.0%, with 39.2% for xor2_1, 35.2% for mux2i_1 and 57.7% for a2bb2o_1. In ``fatgate build --sample ci --no-cache --jobs 2 --bench`` at commit 99044cd the median of abs(error) over the 24 states of the first five cells was 38.9%, and by cell 44.0% (inv_4), 136.3% (buf_1), 25.4% (nand2_1), 54.5% (nand3_2) and 28.2% (o21ai_1). The largest error was o21ai_1 with all inputs high, 5.348 pW against the kit's 1.067 pW (+401.4%), where the kit's own state with A1 low and A2 high gives 2.840 pW and fatgate 5.350 pW. The kit gives buf_1 the same 1.181 pW in both states.

The median is read against a consistency table from the project's own runs of the kit's plain netlists, made in the same build by the same leakage job ("Design review of the fatgate architecture", M2, and ``src/report/consistency.rs``). It gives inv_1, inv_2, inv_4, inv_6, inv_8, inv_12 and inv_16 with A high and low beside the width of their off devices, nand2_1, nand2_2 and nand2_4 with both inputs low against one low, the kit's ff_n40C_1v76 and ss_n40C_1v76 values beside its tt values, and the currents of each rail of inv_4 with A high from an operating point of the same deck. A missing kit file or state fails the report. The table reports and judges nothing. In ``fatgate build --sample ci --jobs 2`` at commit a068714, with the report written at commit c965373 from the same simulations, the project's runs scale with the width of the off devices, at 2.728 pW per um with the p-channel devices off and 0.346 pW per um with the n-channel devices off over the 16-fold range, while the kit's tt values with A high change by a factor of 1.69 and fall at 4 of 6 steps. Both inputs low leak less than one low in all three nand2 cells in the project's runs and in one of three in the kit's values, where nand2_4 gives 16.81 pW with both low against 1.49 to 1.91 pW with one low. The kit's ff and ss values are equal in 19 of 26 states and differ by at most 3.154%, and neither equals tt. With A high, 99.7% of inv_4's leakage power is drawn from VPB and 0.3% from VPWR, and the current returns through VGND. The report gives that split and no cause for it.

The inv_4 bench drives 5 fF from a 53.1 ps ramp (20 to 80%), a point of the header's slew index, with a 0.2 ps step. It runs every rung of the ladder, each fitted step alone, the real-device counterparts and the biased SVT and LVT cells, and reports the rising and the falling delay apart, because their mean can agree while one edge misses ("Design review of the fatgate architecture", R2).

Liberty
-------

Reader
~~~~~~

One reader, ``src/liberty/reader.rs``, reads every Liberty the project reads. The kit's tt Liberty gives the header (``src/liberty/header.rs``) and, for the leakage report, each kit cell's ``leakage_power`` values (``src/liberty/kit.rs``). The written libraries are read back by ``fatgate verify`` and the writer's tests. Its errors name the file and line.

.. list-table::
   :header-rows: 1

   * - extent
     - reads
     - used for
   * - ``Header``
     - the ``library`` group up to its first ``cell``
     - the kit header
   * - ``Whole``
     - every group
     - the kit's leakage values and the written libraries

Indices
~~~~~~~

The slew index is the eight points of the header's driver-waveform index (0.01 to 1.5 ns) with the geometric midpoint of each interval, 15 points in all.

The load index runs from 0.5 fF to the load at which the output slew reaches the header's default maximum transition (1.5 ns). That load is searched at the smallest slew for every arc and side state, each in a job of its own with the slower of its two output edges, and the smallest of them is taken, because the slowest pair reaches the bound first. It is written as the output pin's ``max_capacitance``. The search doubles the load from 8 fF until the slew passes the bound, then bisects in the logarithm until the bracket is within 1%, and takes its geometric middle. Eight geometric points from 0.5 fF to that load and the midpoint of each interval make 15 loads. In ``fatgate build --sample ci --no-cache --jobs 2 --bench`` at commit 99044cd for the first five cells and at commit 56e041c for the other three, the heaviest loads written to ``build/lib/CORNER.lib`` are these.

.. list-table::
   :header-rows: 1

   * - cell
     - ``tt_svt_b00`` (fF)
     - ``tt_hsvt_b10`` (fF)
     - set by
   * - inv_4
     - 569.0
     - 424.7
     - A
   * - buf_1
     - 112.1
     - 83.2
     - A
   * - nand2_1
     - 140.7
     - 105.0
     - B with A high
   * - nand3_2
     - 278.4
     - 206.7
     - C with A and B high
   * - o21ai_1
     - 69.2
     - 49.2
     - A1 with A2 low and B1 high
   * - xor2_1
     - 68.9
     - 49.0
     - A with B high
   * - mux2i_1
     - 67.4
     - 47.9
     - A1 with A0 low and S high
   * - a2bb2o_1
     - 141.5
     - 105.6
     - A1_N with the others low at ``tt_svt_b00``, B1 with A2_N and B2 high at ``tt_hsvt_b10``


The 15 loads are split into three groups of five, and each group is characterised in a deck of its own, so that the fine step of the lightest loads and the long settling of the heaviest are never paid together. Before the tables, one probe deck for each arc and side state measures for each group the fastest output slew, at its lightest load and the smallest slew with a 0.2 ps step, and the slowest, at its heaviest load. Every pair's tables use the group's finest step and longest settling over all pairs. The group's maximum time step is a fifth of its fastest output slew and at most 5 ps, and within a run it is also no more than a fifth of the input slew. Its settling time after the input ramp is three times its slowest output slew, plus its slowest delay where that is positive, plus 100 ps. A 10 ps cap put slews more than 2 ps off at light loads ("Design review of the fatgate architecture", R8), and at heavy loads a fifth of the output slew alone moved entries by 0.9 ps when halved, which is why the step is also held to 5 ps and to the input slew. ``tests/step.rs`` ``halving_the_step_moves_no_table_entry`` halves every step of one whole table and requires no entry to move by more than 0.5 ps.

Contents
~~~~~~~~

The header is written from the units, thresholds, operating conditions, nominal values, voltage map and default maximum transition of ``sky130_fd_sc_hd__tt_025C_1v80.lib``. Tables are in ns and pF, energies in pJ (the capacitive load unit times the voltage unit squared) and leakage in nW, and a kit header with other units is refused. No table, index or attribute of a kit cell is copied. The kit's ``leakage_power`` values are read only for the comparison of the leakage report.

Every number is written with 7 significant digits, as in the kit's own files, in plain decimals up to 12 characters and with an exponent beyond. An index whose points round alike is refused, and ``cell_leakage_power`` is the mean of the states as written. The first line is a comment that names the fatgate version and the commit of the tree that built the library, with "with uncommitted changes" where the tree differs from it, and ``revision`` names the version alone, for example ``revision : "fatgate 0.1.0";``. The commit stays out of ``revision`` because signoff's ``[[rebuilt]]`` compares that attribute of the committed sample with the rebuilt library, and a sample committed after its build always names an earlier commit. Comments are not compared.

.. list-table::
   :header-rows: 1

   * - group
     - written
   * - library
     - header, ``normalized_driver_waveform`` as a straight ramp over the header's eight slews, one ``lu_table_template`` and one ``power_lut_template`` for each pair of indices, and one one-dimensional ``power_lut_template`` for each slew index of an input's energy
   * - cell
     - ``area`` from the kit LEF, ``cell_leakage_power`` (the mean over input vectors), one ``leakage_power`` with ``when`` for each input vector, ``driver_waveform_rise`` and ``driver_waveform_fall``
   * - pg_pin
     - VPWR (primary_power), VGND (primary_ground), VPB (nwell) and VNB (pwell), each with its ``voltage_name``, the wells with ``physical_connection``
   * - input pin
     - ``direction``, ``related_power_pin``, ``related_ground_pin``, ``capacitance`` (the larger edge), ``rise_capacitance``, ``fall_capacitance``, and one ``internal_power`` for each side state in which the pin holds the output, with that state's ``when`` and ``rise_power`` and ``fall_power`` (the input's edge) over the slew index
   * - output pin
     - ``direction``, ``related_power_pin``, ``related_ground_pin``, ``max_capacitance`` (the heaviest load of the index), ``function``, one ``internal_power`` for each arc with ``related_pin``, the arc's ``when`` and ``rise_power`` and ``fall_power`` (the output's edge) on the delay tables' indices, and one ``timing`` for each arc with ``related_pin``, ``timing_sense``, ``timing_type`` combinational, ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``, and ``when`` with ``sdf_cond`` on a conditional arc

An input's energy is written only under the ``when`` of a holding state, without a default group, so that a tool charges it only where the side inputs hold the output. inv_4, buf_1 and xor2_1 have no such state. Output pin capacitance and ``max_transition`` on pins are not written. The catalogue holds only combinational cells, so no constraint is written either.

Rings
-----

``fatgate rings`` measures ring oscillators at transistor level and predicts their period and mean supply current from the written libraries with OpenSTA ("fatgate architecture", section Oscillators). It reads ``build/lib/CORNER.lib``, ``build/netlists/CORNER/CELL.spice`` and ``build/models/fatgate_devices.spice`` of every corner of its sample, so ``fatgate build`` runs first. The ``ci`` sample runs the rings of inv_4 and mux2i_1 at ``tt_svt_b00`` and ``tt_hsvt_b10``, and the ``full`` sample runs every cell with a ring at the 35 corners of the matrix, each with the corner's library of ``fatgate build --sample full``.

Rings and chains
~~~~~~~~~~~~~~~~

A ring is an odd number of stages of one cell at one corner, 11 unless ``--stages`` says otherwise. Stage K drives net nK+1 from net nK, the last stage drives n0, and every net carries a wire of 1 fF to ground. The side inputs are tied to sources of their own, so that the supply current is the cells' alone.

.. list-table::
   :header-rows: 1

   * - cell
     - driven input
     - side inputs
   * - inv_4
     - A
     - none
   * - nand2_1
     - A
     - B high
   * - nand3_2
     - A
     - B and C high
   * - o21ai_1
     - A1
     - A2 low, B1 high
   * - xor2_1
     - A
     - B high
   * - mux2i_1
     - A0
     - A1 and S low
   * - a2bb2o_1
     - A1_N
     - A2_N, B1 and B2 low

buf_1 inverts under no tie and gets no ring (R9). Before anything runs, ``src/osc/ring.rs`` reads the output pin's ``function`` from each corner's library and evaluates it with the ties, the driven input low and high. A tie under which the output stays put, or follows the driven input, is refused with the function and the tie, and so is an even count or one under 3, because such a ring settles and never oscillates. The function reader takes Liberty's ``!``, ``'``, ``^``, ``&``, ``*``, a space, ``|``, ``+``, parentheses and the constants 0 and 1. A cell left out of a corner's library cannot be timed, and its ring is listed as missed.

The chain is the same stages opened at n0: ``build/rings/CELL.v`` holds the module ``chain`` with input ``a``, output ``y`` and the side inputs as ``1'b0`` and ``1'b1``, and ``build/rings/CELL.spef`` gives every one of its nets 1 fF at the driver. A resistance of zero joins each net's driver to its load, because OpenSTA leaves a net whose pins no resistor joins partly unannotated and drops its capacitance.

Transistor-level run
~~~~~~~~~~~~~~~~~~~~

The deck ``decks/ring.sp`` includes the corner's variant netlist and the shifted device file, as the characterisation does. The ring starts from ``.ic`` levels that alternate from 0 V at n0, so that the last stage's input and output are both low and the ring moves at once. No source has a ramp, so no corner falls on the print grid (P8). Each run is one job of the build's worker pool and goes through its cache.

A probe of 2 ns with a 2 ps step, doubled up to 64 ns, runs until n0 has risen twice. A rise counts where n0 has been below the lower slew threshold (20%), crosses the output threshold (50%) and then reaches the upper one (80%), so that numerical noise of a ring stuck near the middle gives no rise. A ring that has not risen twice by 64 ns fails with "no oscillation" and the range of n0. The probe's last period and its fastest 20 to 80% edge set the run: its step is the edge over 20, at most 2 ps, and its stop time is the first rise plus 15 periods. A run that ends with fewer than 14 rises is run once more to the length that its own rises give. Every run carries ``stop after N`` with N four times its stop time over its step, plus 100.

The first three periods at n0 are discarded. The frequency is ten over the time from the 4th to the 14th rise, and the mean supply current is the charge delivered by the VPWR and VPB sources over that window, divided by it. The ring fails when its ten periods spread by more than 1% of their mean, when any net does not pass both slew thresholds within the window, or when the supplies deliver no current, each with the figures of its waveform.

OpenSTA
~~~~~~~

``sta/chain.tcl`` runs in ``sta -no_init -exit`` behind a file ``build/rings/CORNER/CELL.tcl`` that sets its variables and sources it. OpenSTA's output goes to ``build/rings/CORNER/CELL.txt``.

.. list-table::
   :header-rows: 1

   * - variable
     - holds
   * - ``liberty``, ``verilog``, ``spef``
     - the corner's library, the chain and its wires; a file that cannot be read stops the script
   * - ``rise_load``, ``fall_load``
     - the driven pin's ``rise_capacitance`` and ``fall_capacitance`` in fF, set on ``y``, whose wire is in the SPEF
   * - ``start_slew``
     - the first input slew, 50 ps
   * - ``passes``
     - the most passes of the slew iteration, 50

The script sets the command units to ps and fF and prints ``report_parasitic_annotation``. Each pass sets the rising and the falling input slew at ``a`` to the rising and the falling output slew at ``y``, because in the ring the first stage's input is the last stage's output. Once neither moves by 0.1 ps, it reports the path from a rising and from a falling start with ``report_checks -unconstrained -digits 6``. ``src/osc/chain.rs`` fails the chain on a line that holds "warning" or "error", on an annotation other than "Found 0 unannotated drivers." and "Found 0 partially unannotated drivers.", on a script that did not converge, and on a path that does not pass every stage in order with alternating edges or whose stage delays do not sum to its arrival. The two arrivals sum to the predicted period, which must lie within 10% of the ring's period, the specification's bound for whole timed paths.

The side inputs are constants, so OpenSTA times each stage with the conditional arc of its tied state (M6, R4). For each output edge, ``src/osc/hand.rs`` looks up every arc of the driven input at each stage's slew and load as OpenSTA reports them, and names the arcs whose table gives OpenSTA's delay within 0.01 ps at every stage. A delay that no arc gives fails the chain. Where the tied state is the slowest, its table and the default arc's envelope agree and both are named. OpenSTA 3.1.0 still carries into a pin the largest output slew of all the arcs, the envelope of the default arc included, so a stage whose tied state has a faster edge than another state passes a slower slew to the next stage than its own table gives.

Ring current
~~~~~~~~~~~~

After the timing, ``sta/power.tcl`` runs behind ``build/rings/CORNER/CELL.power.tcl``, which sets the chain's variables and ``period`` (the predicted period in ps), ``driven``, ``output``, ``ties`` and ``stage``, and sources ``sta/chain.tcl`` and then the power script, so that the chain is timed again to the same slews. OpenSTA's output goes to ``build/rings/CORNER/CELL.power.txt``.

The script puts a clock of the predicted period on ``a`` and propagates it, because OpenSTA's power reads an ideal clock's slew of zero in place of the chain's own slews. It sets an activity of 2 a period with a duty of 0.5 on the driven input and the output of every stage, and an activity of 0 with the tied level as duty on each tied input. ``-global`` is not used, because OpenSTA 3.1.0 did not take mux2i_1's ``1'b0`` ties for constants and would toggle them too (the ``1'b1`` ties of other cells were not probed). In a probe with ``sta`` 3.1.0 on mux2i_1's chain and library at ``tt_svt_b00``, built at commit 48d87ab, ``-global -activity 2`` under an ideal clock predicted 104.8 uA against the ring's 60.9 uA. The open end ``y`` carries the first stage's pin and its wire, so every net of the ring is counted once, and the net on ``a``, which OpenSTA counts nowhere, stands for none. ``report_power`` is printed for the chain and for its middle stage, ``x5`` of 11.

``src/osc/chain.rs`` fails the prediction on a line that holds "warning" or "error", on a count of design totals or stage rows other than one, on a field that is not a number, on a negative or zero power, and on parts that do not sum to their total within 1e-5. The total power over VDD is the predicted current, which must lie within 10% of the ring's mean supply current, the bound of timed paths, because the prediction rests on the same tables.

OpenSTA weights the energy groups of an output pin by its own rule. In the same probe, with this script's set-up, OpenSTA's power debug output (``sta::set_debug power 2``) gave each of the three groups of Y related to A0, the default group, ``!A1&!S`` and ``A1&!S``, a duty of 1 and a weight of one third, although A1 and S are held low with an activity of 0 and ``A1&!S`` never holds. A stage's internal power is thus the mean of the three groups' energies, where the ring runs in the ``!A1&!S`` state alone. inv_4 has one group and is not affected. xor2_1's ring fails this bound at both CI corners, because OpenSTA weights the ``B`` and ``!B`` groups of pin A equally while the ring holds B high, and these groups differ widely, so the release build's ``fatgate rings --sample full`` fails on xor2_1.

Hand checks
~~~~~~~~~~~

Three hand checks run on every ``fatgate rings``. The period check takes mux2i_1's ring at ``tt_svt_b00``, reads the ``!A1&!S`` tables of the tied state from the library and repeats a rising and a falling stage, each loaded by the next stage's pin at its edge and the wire, until both slews move by under 0.1 fs. The sum of the two delays times the stages must lie within 10% of the ring's period. The current check takes inv_4's ring at ``tt_svt_b00``. Its least current is f x C x VDD plus the leakage, with f the ring's frequency, C every net's wire and next pin at the mean of its rise and fall capacitance, and the leakage of the two states of a stage from the library, half the time each. The ring must draw from 1 to under 2 times its least current: the cell's own drain and internal capacitance and its crossing current come on top, and a doubled or halved current leaves the range. The stage check sums the middle stage of every ring by hand as (E_rise + E_fall + C x VDD^2) / T plus its leakage, half the time in each state. Each energy is read from the tied state's own group at the stage's input slew and load in OpenSTA's paths, in the capacitance unit times the square of the voltage unit, C is the load of the stage's rising edge, the next pin and 1 fF of wire, and T is the clock's period. The sum of inv_4's stage at ``tt_svt_b00`` must lie within 1% of OpenSTA's power of that instance. It reads the tables, slews and load that OpenSTA reads, so only printed rounding separates the two, and a doubled energy or a unit off by 1000 leaves the bound. The sums of the other rings are reported and not judged, because mux2i_1's differ by OpenSTA's weighting. A hand check that cannot run, because its ring missed or did not run, fails the command.

Results
~~~~~~~

``build/rings.csv`` holds a row for each ring that ran, and ``build/reports/rings.md``, committed as ``reports/rings.md``, gives frequency, current, ring period, STA period, error, spread and the arc OpenSTA took for each ring that passed, each figure also against the same cell at ``tt_svt_b00``, then the rings that missed and the hand checks. Under Ring current from the libraries it gives, for every ring with a chain, the clock, ``report_power``'s internal, switching and leakage power, the predicted and the measured current and the error, and the stage sum of each ring beside OpenSTA's power of that stage. ``build/rings.csv`` keeps its earlier columns and adds ``internal_w``, ``switching_w``, ``leakage_w``, ``predicted_current_a`` and ``current_error_pct`` after ``verdict``, which now counts the current too. A ring that misses is left out of the table, listed below it and written to ``build/rings_missed.txt`` as ``fatgate:rings:CELL/CORNER``, or ``matrix:rings:CELL/CORNER`` in the ``full`` sample, with its measured error, and the command fails. A ring whose cell the build left out of the corner's library, with its row in ``build/excluded.txt``, is not run and is listed under the table with that row, which already stands in ``signoff/pending``. A cell absent from a library without such a row is a miss.

The ``full`` sample also writes ``build/reports/rings/CELL.svg`` for each cell, which plots the frequency and the mean supply current of its rings that passed against the rung from LLVT to HHVT, one line for each bias, and the report shows each picture under Pictures. A ring that was not run or that missed leaves a gap in its line, and a cell none of whose rings passed has nothing to plot and stops the command before the report is written. The ``ci`` sample writes no picture, and a run of either sample first removes the pictures of an earlier run.

In ``fatgate rings --sample full --jobs 6`` at commit e04efe4, on the libraries of the release build at commit 59f5c60, 244 of the 245 rings ran and passed in 1084 s of wall time and 6349 s of worker time on six workers that other runs shared. That run predates the current check. The ring of inv_4 at ``tt_lvt_b06`` was not run, because the build left that cell out of its library (Release build). The predicted periods lay from -7.07% (nand3_2 at ``tt_hsvt_b10``) to +9.02% (mux2i_1 at ``tt_hhvt_b10``) of the rings', with nand2_1 and nand3_2 always short, from -1.80 to -7.07%, and the other cells long. ``fatgate verify rings`` on those 244 rings passed in 1008 s, the largest current difference +0.069% (inv_4 at ``tt_llvt_b00``). That run predates the listing of left-out rings, so it ended with the left-out ring as a miss. ``fatgate rings --sample full --jobs 4`` then ran in the same tree with a binary built at commit 00f7884, which lists it, read all 716 simulations from the cache in 36 s and passed.

In ``fatgate rings --sample ci --stages 11 --jobs 2 --no-cache`` under two cores (taskset) at commit c37024c, which took 40 s, the predicted period lay +0.05% and +0.44% from inv_4's rings at ``tt_svt_b00`` and ``tt_hsvt_b10``, and +2.75% and +4.87% from mux2i_1's. OpenSTA took the ``!A1&!S`` arc of mux2i_1 at every stage, on the falling edge together with the default arc, whose delay table the tied state sets there. The hand sum of mux2i_1's ring at ``tt_svt_b00`` lay +0.45% from the ring and 2.23% under OpenSTA's period: the hand sum carries the tied state's own falling slew of 61.0 ps, where OpenSTA carries 73.4 ps, the largest of the arcs from A0. inv_4's ring at ``tt_svt_b00`` drew 1.568 times its least current. ``fatgate verify rings`` at the same commit, which took 31 s, held the four currents within 0.05% of its own rings.

In ``fatgate rings --sample ci --stages 11 --jobs 2 --no-cache`` under two cores (taskset) at commit 9914401, which took 36 s, the current predicted by ``report_power`` lay +0.10% and -0.61% from inv_4's rings at ``tt_svt_b00`` and ``tt_hsvt_b10`` (413.36 uA against 412.96 uA, 314.98 uA against 316.93 uA), and -0.05% and -1.37% from mux2i_1's (60.87 uA against 60.90 uA, 45.17 uA against 45.79 uA). The hand sum of inv_4's stage at ``tt_svt_b00``, from 25.1071 fJ rising, -5.5299 fJ falling, 10.6013 fF and 5.83 pW at 0.7972 ns, gave 67.6408 uW, equal to ``report_power``'s within the six digits of the report. At ``tt_hsvt_b10`` the unjudged sum of inv_4 agreed as closely, at 51.5424 uW. mux2i_1's sums of the ``!A1&!S`` group lay 3.23% and 4.11% under OpenSTA's stage, which takes the mean of three groups. Its prediction still lies close to the ring because two errors of opposite sign meet: the equal weighting raises the stage, and the predicted period, 2.75% and 4.87% longer than the ring's, lowers every power that the clock sets.

Threshold fit
-------------

``fatgate osc fit`` reads the frequency and mean supply current of measured rings and fits the threshold shift that each flavour's rings imply ("fatgate architecture", section Threshold fit from measurements). ``fatgate osc synth`` writes such a file from the project's own rings at known shifts, for the tests and for CI. Both read ``build/ladder.csv``, ``build/models/fatgate_devices.spice`` and ``build/extracted/CELL.spice``, so ``fatgate build`` or ``fatgate fits`` runs first, and a ring cell that has not been extracted is extracted as the build does. Neither reads a library.

Measurement file
~~~~~~~~~~~~~~~~

The file is comma-separated, with a header that names each of these columns once, in any order. Blank lines are skipped.

.. list-table::
   :header-rows: 1

   * - column
     - holds
   * - ``oscillator``
     - the ring's name, once in the file
   * - ``cell``
     - the full name of a cell with a ring, such as ``sky130_fd_sc_hd__inv_4``
   * - ``flavour``
     - one of ``llvt``, ``lvt``, ``slvt``, ``svt``, ``hsvt``, ``hvt`` and ``hhvt``
   * - ``bias_pct``
     - 0, 4, 6, 8 or 10
   * - ``stages``
     - an odd count of at least 3
   * - ``vdd_v``
     - the supply in V, positive
   * - ``temp_c``
     - the temperature in C; one outside -40 to 125 C is fitted and marked as extrapolated
   * - ``freq_hz``
     - the ring's frequency in Hz, positive
   * - ``idd_a``
     - the mean current in A that VPWR and VPB deliver together, positive

A missing, unknown or repeated column, a row with another count of fields, a field that is not a finite number, a bias, stage count, cell or flavour outside the lists, an oscillator named twice, a file without rows and an empty file each stop the command before anything runs, with the file and the line, for example ``measured.csv:1: no column idd_a`` or ``measured.csv:3: oscillator ro1 is given again, after line 2``. The tie of each cell is that of ``fatgate rings``.

Shifted rings
~~~~~~~~~~~~~

A shift s, in mV, raises abs(Vth) of every transistor of the cell, n and p. Each device calls the ``fatgate_`` copy of its rung's device, with the rung's ``dvt`` plus s on the n channel and the rung's ``dvt`` minus s on the p channel. A foundry rung's kit device becomes its ``fatgate_`` copy with ``dvt`` equal to s or -s, and the corner's bias lengthens every device as in the variant netlists. The shift is thus a VTH0 shift, and on the p channel abs(Vth) moves by less than it (see Shifted devices). In the ladder of ``fatgate fits --jobs 2`` at commit 5fd9e56, a ``dvt`` of -135.1 mV raised the constant-current abs(Vth) of ``pfet_01v8_hvt`` by 124.8 mV, and one of +42.8 mV raised that of ``nfet_01v8`` by 43.2 mV.

Each shifted netlist is written to ``build/osc/netlists/CORNER_SHIFTmV/CELL.spice``. The ring's deck is ``decks/ring.sp``, with the row's stages, VDD and temperature, and it is run and measured as in Transistor-level run, with the slew and output thresholds taken as percentages of the row's VDD. At zero shift the copy gives the kit device's ring: in the CI fit below, inv_4's ring at ``tt_svt_b00`` ran at 1.254982 GHz and 412.963 uA, where ``fatgate rings`` at commit c37024c gave 1.2550 GHz and 412.96 uA.

.. list-table::
   :header-rows: 1

   * - synth sample
     - rings
     - shifts (mV)
   * - ``ci``
     - inv_4 at ``tt_svt_b00``, 25 C, 1.8 V
     - svt +17
   * - ``full``
     - inv_4 at every flavour with bias 0 and at ``tt_hsvt_b10``, mux2i_1 at ``tt_svt_b00`` and ``tt_hsvt_b10``, all at 25 C and 1.8 V, and inv_4 at ``tt_svt_b00`` at -40 C, at 125 C and at 1.62 V
     - llvt -47, lvt +34, slvt -13, svt +17, hsvt -23, hvt +41, hhvt -8

Every ring has 11 stages. The shifts are off both grids, of both signs, and inside the CI grid for the ``ci`` sample.

Model and fit
~~~~~~~~~~~~~

Each distinct ring of the file, that is each cell, corner, stage count, VDD and temperature, runs at every shift of the grid. The ``full`` grid is -60 to +60 mV in steps of 10 mV, and the ``ci`` grid is -40, -20, 0, +20 and +40 mV. f and I must both fall from each shift to the next, since a ring slows as abs(Vth) rises, and a model that does not fails with both figures. This also catches a shift applied with the wrong sign on both channels.

ln f and ln I are interpolated in the shift by a monotone cubic Hermite curve after Fritsch and Carlson (``src/osc/monotone.rs``). An inner point's slope is the mean of the secants on either side where they agree in sign, and zero where they do not. An end's slope is the three-point slope of its own interval and the next, zero where it turns against the end's secant, and at most three times that secant where the two secants differ in sign. The two slopes of an interval are then scaled onto the circle of radius 3, in units of the interval's secant, where they lie outside it. A shift outside the grid is refused and never extrapolated.

One shift per flavour is fitted to all of the flavour's rows, whatever their cell, bias, supply or temperature, by least squares on ln f and ln I with equal weights. The fit starts from the grid shift with the least sum of squares and takes Gauss-Newton steps, each solved by nalgebra's singular value decomposition of the Jacobian and halved until the sum falls, and kept on the grid. It stops when a step moves the shift by under 1e-6 mV, and fails after 50 steps. A fit that ends at an end of the grid with the sum still falling outward is refused, because its shift lies outside the grid. The standard error is the square root of the sum of squares over the residuals less one, times the inverse of the Jacobian's normal matrix. A residual is the measured value over the model's at the fitted shift, less one.

Checks
~~~~~~

The first row of each flavour is run again at its fitted shift, as a direct ring and not from the curves. Its f and I must each lie within the change that 1 mV of shift makes in the model at that shift, the slope of ln f or ln I times 1 mV. A fitted shift that was doubled or reversed misses this bound, and ``tests/oscfit.rs`` ``known_shifts_are_recovered_and_a_doubled_or_reversed_shift_misses_the_direct_run`` runs each ring at twice and at minus its fitted shift to show that both miss. With ``--known``, each flavour's fitted shift must lie within 1 mV of the shift that synth applied, and a flavour without a known shift, or a known shift without a row, fails. The command fails on any of these, on a refused fit and on a ring that fails, and prints ``osc fit: PASS`` only when every flavour passes.

.. list-table::
   :header-rows: 1

   * - output
     - contents
   * - ``build/osc/curves.csv``
     - every distinct ring's frequency and current at every shift of the grid
   * - ``build/osc/fit.csv``
     - each row's flavour, fitted shift, measured and model frequency and current, and residuals
   * - ``build/reports/oscfit.md``
     - each flavour's shift, standard error, rows, rms residuals, direct run against the model with its bound and, with ``--known``, its error, then each row's residuals and the file's temperatures, each outside -40 to 125 C marked as extrapolated, with the run that made them

``src/osc/monotone.rs`` tests the curve at off-grid points and in the last interval against hand calculations on points whose values all differ, rising and falling, with limited and unlimited slopes, and refuses points off the curve. ``src/osc/fit.rs`` recovers shifts off both grids from made-up curves, refuses shifts past either end, and refuses curves that do not fall. ``src/osc/measured.rs`` fails a missing column, a field that is not a number, an unknown cell or flavour, a repeated oscillator and an empty file, each naming the line, and ``tests/cli.rs`` ``osc_fit_refuses_a_garbled_file_by_its_line_before_anything_runs`` runs the command on such files. ``src/osc/shift.rs`` holds a known error and a direct run just past their bounds to fail either way. ``tests/oscfit.rs`` runs three-stage rings of the inv_4 fixture at ``tt_svt_b00`` shifted by +17 mV and at ``tt_lvt_b00`` shifted by -23 mV, fits both on the ``ci`` grid within 1 mV, and refuses a ring shifted by +47 mV on that grid.

Results
~~~~~~~

In ``fatgate osc synth --sample ci --jobs 2 --no-cache`` and ``fatgate osc fit build/osc/synth.csv --grid ci --known build/osc/synth_shifts.csv --jobs 2 --no-cache`` at commit 513ddbd, under two cores (taskset) of a machine loaded by other runs, synth took 9 s and the fit 32 s, with 5 rings on the grid and 1 direct, 12 simulations and 50 s of worker time. The fit gave svt +17.0002 mV against the +17 mV applied, and the direct run lay under 0.00005% from the model in f and -0.0001% from it in I, against bounds of 0.174% and 0.190%. 1 mV of shift thus moves inv_4's ring at ``tt_svt_b00`` by about 0.17% in f and 0.19% in I, so a doubled or reversed shift of 17 mV moves it by about 3% or 6%.

In ``fatgate osc synth --sample full --jobs 2 --no-cache`` and ``fatgate osc fit build/osc/synth.csv --grid full --known build/osc/synth_shifts.csv --jobs 2 --no-cache`` at the same commit and on the same two cores, synth ran its 13 rings in 88 s and the fit took 994 s, with 169 rings on the grid and 7 direct, 379 simulations and 1975 s of worker time. Every flavour's fitted shift lay within 0.0003 mV of the shift applied, every row's residual within 0.00005% in f and in I, and every direct run within 0.00005% of the model, against bounds from 0.106% (llvt, f) to 0.314% (hhvt, I). The release note, "Release 0.3", gives the shift of each flavour and the temperatures of the file.

Verification
------------

Own checks
~~~~~~~~~~

Every check of ``fatgate verify`` that runs a shifted device first writes its own copy of the shifted devices to ``build/verify/devices.spice``. ``src/verify/devices.rs`` makes the same three edits as the product's writer by code of its own, and every verify deck includes that copy and never ``build/models/fatgate_devices.spice``. Each deck runs through the ngspice binary (``ngspice -b``) in a folder whose ``.spiceinit`` sets ``num_threads=1``, because the binary otherwise runs its models on several threads. Two ``fatgate verify bias`` decks of ``tt_svt_b00`` run side by side on two cores at commit d7b4820 took 35.95 s each without it and 5.57 s with it. Each deck's ``.out`` and ``.err`` are kept beside it.

``fatgate verify fits`` reads the two-parameter fit (``dvt_v`` and ``mu``) of each pair from ``build/fits.csv`` and writes two decks under ``build/verify/TARGET/``. The device deck sets the fitted ``fatgate_`` device with its ``dvt`` and ``mu`` against the foundry target, for Ion and for Ioff at both gmin values. The inverter deck sets the extracted inv_4 with the fitted device in place of whichever of the pair's devices it holds, against the same cell with the target device, at 5 fF and a 53.1 ps ramp. For the p-channel pair that counterpart is the shipped cell itself. Ion and Ioff must agree within 5%, and each edge within 5% or 2 ps. Both pairs are accuracy gates, and a miss fails the check. The results go to ``build/verify/fits.csv``, and the last line is ``verify fits: PASS`` or ``verify fits: FAIL``. The study's one-parameter fit is not judged.

``fatgate verify ladder`` reads ``build/ladder.csv`` with a reader of its own, which fails on a missing or repeated rung, a device other than the rule's, a foundry rung with a shift or a geometry other than the bench's. For each channel it sweeps all seven rungs in one deck of its own, with verify's copy of the devices and each synthetic rung's ``dvt``, and takes each constant-current threshold by its own crossing code. It derives V_S, V_L and every target from its own foundry thresholds. Each synthetic rung must lie within 1 mV of its target, and every threshold that the ladder file reports must lie within 1 mV of the direct run. The rungs go to ``build/verify/ladder/ladder.csv``, and the last line is ``verify ladder: PASS`` or ``verify ladder: FAIL``, naming the worst rung.

``fatgate verify bias`` holds the product's variant netlists to a rewrite of its own ("Design review of the fatgate architecture", R11). From ``build/extracted/CELL.spice`` and ``build/ladder.csv`` it writes each netlist again by its own rule, with each channel's rung model and ``dvt`` in place of the shipped device and every transistor's ``l`` multiplied by (1 + bias), and compares it with ``build/netlists/CORNER/CELL.spice``. It runs for every catalogued cell at ``tt_svt_b00`` and ``tt_hsvt_b10`` and for inv_4 at ``tt_hhvt_b10``. Each device of the product's netlist must carry the drawn length times (1 + bias) within 1e-6 um, the rung's model, its ``dvt`` within 1e-6 V and no ``mu`` other than 1. Both netlists then sit side by side in one deck per arc, side state and slew, driven by the same ramp, and the ngspice binary gives their 50% delays on both output edges at the fixed points below. Each delay must agree within 5% or 2 ps, whichever is larger. A length or shift mismatch does not stop the delay comparison, and the reasons list delay failures first. The last line is ``verify bias: PASS`` or ``verify bias: FAIL``, and the points go to ``build/verify/bias/bias.csv``.

.. list-table::
   :header-rows: 1

   * - axis
     - fixed points
   * - input slew (20 to 80%)
     - 0.01, 0.0531 and 1.5 ns
   * - load
     - 0.5, 5 and 50 fF

``fatgate verify capacitance`` reads every input pin of every cell in ``build/lib/*.lib`` and runs the independently rewritten netlist of that corner through the ngspice binary. The input is driven by a full-swing ramp at the middle slew of the table index with the output unloaded, and the charge drawn over each swing, divided by VDD, is taken at every side state of the other inputs. The largest over side states must lie within 5% of ``rise_capacitance`` and ``fall_capacitance``. The last line is ``verify capacitance: PASS`` or ``verify capacitance: FAIL``. It shares the characteriser's method but not its netlist writer or engine. ``tests/hand.rs`` holds the same capacitance to a hand calculation at bias 0 and 10%.

``fatgate verify devices`` plays the device tables back (R5) and holds their figures and bins to runs of its own. It reads ``build/devices/figures.csv`` and ``build/devices/bins.csv`` with readers of its own, which fail on a missing, repeated or garbled row, a row of one file without its row in the other, and a sample other than ``ci`` or ``full``. It reads each table through the product's ``src/device/table.rs``, because the interpolation is what it plays back. For each supply and bias it writes two decks of its own under ``build/verify/devices/``, with the kit devices under their kit names and each length written as the number W and drawn L x (1 + bias), and runs them through the ngspice binary. The figures deck sweeps every copy's gate from 0 to VDD in 1 mV steps at abs(Vds) = VDD for the constant-current threshold, takes Ion and Ioff by operating points at gmin 1e-15 and Ioff again at 1e-16, prints BSIM4's ``vth``, and reads each copy's bin and limits with ``showmod``. The playback deck holds one copy for each of six points of every table, each off the 10 mV grid at 0.37 of an interval on Vgs and 0.62 on Vds, and takes their currents by one operating point.

.. list-table::
   :header-rows: 1

   * - point
     - Vgs
     - Vds
   * - ``middle``
     - near 2/3 VDD
     - near VDD/2
   * - ``threshold``
     - within 10 mV of its own Vth
     - near VDD/2
   * - ``threshold_last_drain``
     - within 10 mV of its own Vth
     - in the last interval
   * - ``last``
     - in the last interval
     - in the last interval
   * - ``subthreshold``
     - near its own Vth less 0.2 V
     - near VDD/2
   * - ``low_drain``
     - in the last interval
     - in the third interval

.. list-table::
   :header-rows: 1

   * - compared
     - with
     - limit
   * - the table's current at each point
     - the binary's operating point
     - 5%
   * - Ion, Ioff and Ioff at gmin 1e-16
     - its own operating points
     - 1%
   * - abs(Vth) and BSIM4 vth
     - its own sweep and print
     - 1 mV
   * - bin, its limits, the drawn bin, the read-back and the crossing flag
     - its own ``showmod``, at the bias and at bias 0
     - equal

A point that the table refuses, a table that cannot be read and a run that fails each fail the check. The results go to ``build/verify/devices.csv``, one row a comparison with the table's SHA-256, and the last line is ``verify devices: PASS`` or ``verify devices: FAIL``, with the playback's worst point first among the reasons. After ``fatgate build --sample ci`` at commit 2615724 it passed on the 105 CI tables in 2.2 s on eight cores: the worst playback error was -0.078%, at ``nfet_01v8_w1.00_l0.17_b06.csv``, point ``threshold_last_drain`` (Vgs 0.5937 V, Vds 1.7962 V). On the 165 tables of ``fatgate devices --sample full`` at the same commit the worst was -0.079%, at the same point of the 0.42 um table (``reports/devices.md``).

``fatgate verify mapping`` maps the design ``synth/small.v`` onto every ``build/lib/*.lib`` in name order with Yosys ("Design review of the fatgate architecture", P1). The design is one combinational module of about 35 gates, named ``\small`` because ``small`` is a keyword of Verilog-2005. The script ``synth/map.ys`` reads the design, runs ``synth -top small -flatten``, ``abc -liberty``, ``opt_clean`` and ``stat -liberty``, and writes the mapped netlist with ``write_verilog -noattr``. The filled script, the log, Yosys's stdout and stderr and the netlist are kept in ``build/verify/mapping/CORNER/``, which is emptied before each run. Yosys keeps a converted copy of the library in ``TMPDIR`` under a name taken from the library's path, so the check points ``TMPDIR`` at that folder and no run reads another's conversion. For each library the check prints the cells used with their counts and areas and the chip area as Yosys prints it, and writes them to ``build/verify/mapping.csv``. The last line is ``verify mapping: PASS`` or ``verify mapping: FAIL``.

.. list-table::
   :header-rows: 1

   * - failure
     - found in
   * - a warning or error line, except ABC's "The network is combinational" notice, which every design without flip-flops gets
     - the log
   * - a line printed outside the log, where ABC writes "Library with only 1 cell classes cannot be used"
     - Yosys's stdout and stderr
   * - a non-zero exit
     - the run
   * - a missing log, statistics or netlist
     - the corner's folder
   * - a missing chip area, a cell without area, or counts that do not add up
     - ``stat -liberty``
   * - a cell that the library does not define, an internal ``$`` cell, or logic left in an ``assign``
     - the netlist
   * - cell counts that differ from the statistics
     - the netlist and ``stat``
   * - no library, no design, or a library that cannot be read
     - ``build/lib``, ``synth``

A library without a buffer and a two-input NAND, AND, OR or NOR cannot be mapped, and ABC then stops with "Current library is not available".

``fatgate verify leakage`` reads every cell of every ``build/lib/*.lib`` with its pins and each ``leakage_power`` group, scaled by ``leakage_power_unit``. Both CI corners' libraries must be there. For each cell and corner it rewrites the extracted netlist by its own rule and writes one deck with one copy of the cell for each input vector under ``build/verify/leakage/CORNER/CELL/``. Each copy has a source of its own on every input, at 0 or VDD as the vector gives, with VPWR and VPB at VDD and VGND and VNB at 0, and its output is left open. The ngspice binary takes one operating point at gmin 1e-15 and another at 1e-16, and a state's power is the sum of V x I delivered by the sources of its copy. Its decks also set ``option sparse`` before each ``op``, and a copy whose source currents do not sum to zero within 1% of the largest or 0.01 pA fails its cell and corner. The two runs must agree within 1% of the larger or 0.05 pA (power divided by VDD), whichever is larger, and each written value must lie within 5% or 0.05 pA of the run at 1e-15 (R3). Every vector must have exactly one group, whose ``when`` names every input once in the writer's form and order, and ``cell_leakage_power`` must equal the mean of the written states within half a unit of their seventh significant digit. A missing unit, a missing or repeated vector, a pin the cell lacks, a non-positive value and a failed run each fail the check. The states go to ``build/verify/leakage.csv``, and a table gives each cell's worst state per corner, the one whose error is the largest share of its bound, a tie keeping the first. The last line is ``verify leakage: PASS`` or ``verify leakage: FAIL``, with the leakage misses first among the reasons.

``fatgate verify rings`` reads ``build/rings.csv``, which ``fatgate rings`` writes, with a reader of its own that fails on a missing column, a repeated ring, a stage count that is even or under 3, and a frequency or current that is not a positive number. The rings of inv_4 and mux2i_1 at both CI corners must be there. For each ring it rewrites the cell's extracted netlist by its own rule, as ``verify bias`` does, and writes a ring of its own under ``build/verify/rings/CORNER/`` from its own list of ties, with nets ``s0`` onward, a 1 fF capacitor on each, the same alternating start and its own sources, and runs it through the ngspice binary with a 2 ps step for 17 of the product's periods. ``meas`` takes the first 14 rises of ``s0`` through 0.9 V and the mean currents of the VPWR and VPB sources from the 4th rise to the 14th. Each ring's mean supply current in ``build/rings.csv`` must lie within 5% of verify's. The frequency and the spread of verify's ten periods are reported and not judged. The rings go to ``build/verify/rings.csv``, and the last line is ``verify rings: PASS`` or ``verify rings: FAIL``.

``fatgate verify power`` reads every ``internal_power`` group of every cell in the libraries of both CI corners, with the library's ``time_unit``, ``voltage_unit`` and ``capacitive_load_unit``, an energy being the capacitive load unit times the voltage unit squared. For each cell and corner it rewrites the extracted netlist by its own rule and takes the cell's logic from one operating point of the rewritten netlist for each input vector. From that logic it finds, for each input, the side states in which the input moves the output, with their sense, and those in which it holds it. Each input must have one output group without ``when`` where its moving states share one sense, one conditional output group for each moving state where there are several or their senses differ, and one input group for each holding state, and no other group. A missing, repeated, garbled or unexpected group, a group whose index differs from the other groups of its pin, a missing unit and a failed run each fail the check.

For each input and each fixed point below, one deck under ``build/verify/power/CORNER/`` holds, for every state, a copy with a rising input and a copy with a falling input, each on a VPWR and VPB source and side-input sources of its own, loaded by the point's load. Each edge therefore starts from the operating point of its state, as the product's runs do. A copy's energy is -VDD times the integral of its supply current from 0 to the end of its window, less each state's leakage over its part of the window, taken as the copy's mean supply power before the ramp, less VDD times the load times the load's swing where the output rises. The windows are the product's: an output's transition ends where the output last enters the band within 0.1% of the supply from its final rail (``meas ... when ... cross=LAST``), or at the end of the ramp if that is later, and a held input's window ends 1 ns after its ramp. The output must stand within 0.1% of its rail before the ramp and at the end of the run. A default group is held to the largest energy of its states, and the written value is the table's, interpolated bilinearly (linearly for an input's table).

.. list-table::
   :header-rows: 1

   * - table
     - fixed points, each the geometric middle of an interval of the written index, counted from 1
   * - output, on the delay tables' indices
     - slew interval 2 with load interval 3, slew interval 8 with load interval 9, and the last interval of both
   * - input, on the slew index
     - slew interval 4 and the last interval

Each deck runs at a step of a fortieth of its ramp and at most 1 ps, and again at half of it. The two runs must agree within the floor, and each written value must lie within 5% or the floor of the finer run, whichever is larger. The floor is 0.05 fJ. An energy is a small difference of large terms, and many entries lie under 1 fJ, where 5% is smaller than the integral's own noise. The floor is set from that noise, measured as the difference between the two steps: in ``fatgate verify power`` after ``fatgate build --sample ci --no-cache --jobs 2 --bench`` at commit 75435de, the largest difference between the two steps over all 844 entries of both CI libraries was 0.0149 fJ, at inv_4's ``rise_power`` at ``tt_hsvt_b10``, 18.7 ps and 1.67 fF, and the floor lies over three times above it. The floor binds only where 5% of the direct value is less than 0.05 fJ, that is under 1 fJ.

In that run every entry passed, in 7 min 18 s on two cores that other runs shared. The largest difference was 0.088 fJ, nand3_2's ``rise_power`` from C at ``tt_svt_b00``, 18.7 ps and 1.55 fF (26.035 fJ written against 26.122 fJ direct). The table gives each cell's entry nearest its bound.

.. list-table::
   :header-rows: 1

   * - cell
     - entries
     - entry nearest its bound
     - written against direct
   * - inv_4
     - 12
     - ``tt_svt_b00`` A ``fall_power`` at 1217.4 ps, 442.57 fF
     - -4.4707 fJ against -4.5003 fJ (-0.66%), 0.13 of its bound
   * - buf_1
     - 12
     - ``tt_hsvt_b10`` A ``rise_power`` at 18.7 ps, 1.25 fF
     - 5.4827 fJ against 5.5157 fJ (-0.60%), 0.12 of its bound
   * - nand2_1
     - 40
     - ``tt_hsvt_b10`` A ``fall_power`` at 18.7 ps, 1.30 fF
     - -0.0637 fJ against -0.0487 fJ (+30.75%), 0.30 of its bound
   * - nand3_2
     - 108
     - ``tt_svt_b00`` C ``fall_power`` at 18.7 ps, 1.55 fF
     - 2.7960 fJ against 2.7297 fJ (+2.43%), 0.49 of its bound
   * - o21ai_1
     - 128
     - ``tt_hsvt_b10`` A1 ``fall_power`` at 18.7 ps, 1.13 fF
     - 1.1033 fJ against 1.0859 fJ (+1.60%), 0.32 of its bound
   * - xor2_1
     - 48
     - ``tt_svt_b00`` A when B ``fall_power`` at 18.7 ps, 1.20 fF
     - -1.0406 fJ against -1.0115 fJ (+2.88%), 0.58 of its bound
   * - mux2i_1
     - 144
     - ``tt_hsvt_b10`` A1 when A0&S ``fall_power`` at 18.7 ps, 1.13 fF
     - -0.3565 fJ against -0.3359 fJ (+6.15%), 0.41 of its bound
   * - a2bb2o_1
     - 352
     - ``tt_svt_b00`` A2_N with A1_N low and B1 and B2 high (held output), ``rise_power`` at 1217.4 ps
     - 1.8638 fJ against 1.8559 fJ (+0.42%), 0.08 of its bound

At commit 629923f the check still held each transition to 1e-4 of the supply over a fixed time and ran the falling edge after the rising one in the same copy, and ``fatgate verify power`` failed. Floating nodes between two off transistors had not reached their operating point by the second edge, so o21ai_1's energy of A2 falling with A1 and B1 high at ``tt_svt_b00`` came out 1.735 fJ direct against 2.457 fJ written. Stacked outputs stood 0.2 to 0.65 mV short of their rail after 1 ns, because their internal nodes go on charging in subthreshold, and each window's length moved the small energies. The windows are therefore the product's, and each edge starts from its own operating point.

``fatgate verify all`` runs the fits, the ladder, the device tables, the read-back of every ``build/lib/*.lib``, the bias check, the capacitance check, the mapping check, the leakage check, the ring check and the power check, each even when an earlier one fails. The ring check needs ``fatgate rings`` to have run. In the read-back, each input must have a positive capacitance, each timing must hold its four tables whole, each cell must give one leakage state for each input vector with distinct ``when``, and ``cell_leakage_power`` must equal their mean rounded to 7 significant digits.

``fatgate pending --sample ci`` reads ``signoff/pending`` and ``build/excluded.txt``. It fails when a row names an accuracy gate (the checks ``verify``, ``arcs``, ``reference``, ``goals``, ``rebuilt`` and ``faults``), when a row names a fitted step or pair (the checks ``equivalence``, ``fits`` and ``ladder``, the devices ``nfet_01v8_lvt`` and ``pfet_01v8_hvt``, or the word ``fitted``), when a cell was left out of a built corner without a row, and when a row of a built corner names a cell that the build wrote.

Sign-off
~~~~~~~~

``signoff run signoff/fatgate.toml`` judges every written library. Its last line is the verdict, and only SIGNOFF PASS is signed off.

.. list-table::
   :header-rows: 1

   * - key
     - setting
   * - ``include``
     - ``signoff/fatgate.limits.toml``, the specification's part: ``kind = "models"``, ``kit = "sky130hd"`` and the ``[[goal]]`` that holds ``kit_median_error_tt_svt_b00_extracted_pct`` at most 10. It equals the locked copy, which signoff's lock check compares on every run.
   * - ``[[corner]]``
     - ``tt_svt_b00`` and ``tt_hsvt_b10``, each with its ``lib``. ``tt_hsvt_b10`` sets ``unlike_kit`` with its devices, shifts and bias, so it is not compared with the kit's tables.
   * - ``[library]``
     - ``cells`` (the eight catalogued cells) and one ``netlist = "build/netlists/{corner}/{cell}.spice"``, because signoff refuses a netlist in a corner
   * - ``[spice]``
     - includes ``build/models/fatgate_devices.spice`` and sets ``gmin=1e-15``
   * - ``[[rebuilt]]``
     - ``liberty/tt_svt_b00.lib`` and ``liberty/tt_hsvt_b10.lib`` against the libraries just built
   * - ``[[fault]]``
     - ``reversed_dvt_sign``, ``reversed_dvt_sign_ladder``, ``p_only_bias``, ``transposed_table``, ``leakage_complement`` and ``swapped_energy``, below

With the libraries of ``fatgate build --sample ci --no-cache --jobs 2 --bench`` at commit 75435de, ``signoff run signoff/fatgate.toml --only liberty,arcs -v`` passed 56 of 56 liberty items and 796 of 796 arcs items, 46 of them energy items, each a pin's rise plus fall energy at 10 ps and 0.5 fF against signoff's own run within a factor of 1.35. Where the direct energy exceeded 1 fJ the largest difference was a2bb2o_1's X at ``tt_hsvt_b10``, 20.99 fJ against 21.97 fJ (-4.5%).

In ``.ci/run`` at commit ba64810, run from a clean clone with an empty HOME on 6 cores, ``signoff run signoff/fatgate.toml`` ended SIGNOFF PASS with 7 checks passed and lock and spec not applicable, since the clone had no ``../shared`` beside it. Its liberty check passed 56 of 56 items, logic 16 of 16, arcs 796 of 796 with the conditional arcs and the energy items, reference 1 of 1, rebuilt 2 of 2 and faults 6 of 6 in 266 s, and the ``tt_svt_b00`` kit median error was 8.685%. ``fatgate verify all`` passed, and the whole run took 1647 s. On 2 cores, at commit 48d87ab, the same run ended SIGNOFF PASS in 3422 s with the faults in 491 s, against 3373 s and 1431 s at commit 4a34a8b before the faults were narrowed, both with other runs on the other cores. That is over the plan's 45 minutes, and ``project:budget:ci_time`` stands in ``signoff/pending``.

In ``.ci/run`` at commit 56e041c, run from a clean clone with an empty HOME on 2 cores, with all eight cells, ``signoff run signoff/fatgate.toml`` ended SIGNOFF PASS with 7 checks passed and lock and spec not applicable. Its liberty check passed 56 of 56 items, logic 16 of 16, arcs 446 of 446, reference 1 of 1, rebuilt 2 of 2 and faults 5 of 5, and the ``tt_svt_b00`` kit median error was 7.452%. The whole ``.ci/run`` took 2042 s on those 2 cores, 870 s of it in the five faults. At commit 76d1355, with five cells, the same run took 1024 s, 469 s of it in the faults, and the kit median error was 6.462%.

In ``.ci/run`` at commit 53e00f3, with inv_4 alone, ``signoff run signoff/fatgate.toml`` ended SIGNOFF PASS with 7 checks passed and lock and spec not applicable. Its liberty check passed 14 of 14 items, logic 2 of 2, reference 1 of 1, arcs 24 of 24, rebuilt 2 of 2 and faults 3 of 3, and the ``tt_svt_b00`` kit median error was 2.9776%. It compared capacitance and leakage only roughly and left a tighter bound on both to the project. The whole ``.ci/run`` took 720 s on those 2 cores, 273 s of it in the three faults. At commit 027931c, before the stop, the kept circuits and the shared queue, the same run took 910 s.

Histograms
~~~~~~~~~~

``fatgate histograms``, which ``.ci/run`` runs after ``signoff run``, reads signoff's results under ``build/signoff/fatgate/`` and writes, for every cell and corner, one histogram of the error of each delay and slew entry against the kit and one against signoff's direct runs, as SVG pictures in ``build/reports/histograms/``, with ``build/reports/histograms.md``. The pictures are written as SVG text by ``src/report/histograms.rs``, so no plotting crate is needed. ``report.json`` is read with the serde_json crate, which gives the line and column of a fault in a garbled or truncated file.

.. list-table::
   :header-rows: 1

   * - comparison
     - read from
     - error
   * - against the kit
     - ``models/reference.CORNER.csv``, every ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` entry beside the kit's entry of the same cell, arc, table and index
     - ``own_ps / kit_ps - 1``
   * - against signoff's direct runs
     - the delay and slew items of the arcs check in ``report.json``, ``table_ps`` and ``ngspice_ps``
     - ``table_ps / max(ngspice_ps) - 1``, the largest because the table stands for the slowest side state that the arc's ``when`` allows

A corner that signoff does not compare with the kit, because its configuration sets ``unlike_kit``, has no kit histogram, and the report gives signoff's reason. A kit entry of zero or negative delay gives no relative error, so it stands outside the pictures and their figures and is listed in the report with both values. The bins of a picture all have one width, the widest of 1, 2 and 5 times a power of ten percent that still gives at least 10 bins and never less than 0.01%. A value on a bin edge is counted in the bin above, so the largest value lies in the last bin. The report gives for each picture the count, the median of the signed errors, the median of abs(error) and the worst error with its entry. A missing or garbled input, a corner that signoff names without its reference file, and a cell and corner without entries stop the command before anything is written.

In ``.ci/run`` at commit 56e041c, committed as ``reports/histograms.md`` and ``reports/histograms/``, the median of abs(error) against the kit at ``tt_svt_b00`` ran from 2.91% (inv_4) to 10.79% (a2bb2o_1), and the worst entry was o21ai_1's A2 fall delay at the largest slew and smallest load, +39.63%. Nine entries of inv_4's falling delay at the two largest slews have a negative kit delay and are listed apart. Against signoff's direct runs the median of abs(error) was at most 0.72% for every cell and corner. The worst was a slew of mux2i_1, -30.22% for A0 falling at ``tt_hsvt_b10`` and -20.55% for A1 rising at ``tt_svt_b00``, where the table carries the slew of the side state with the slowest delay and another side state gives a slower output edge. signoff's arcs check accepts such a slew, because it lies within the range of the side states.

Faults
~~~~~~

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - rebuilt by
     - must print
   * - ``reversed_dvt_sign``
     - the shifted-device writer subtracts ``dvt`` instead of adding it, so the fits and the ladder, solved through the copies, carry every shift with its sign reversed
     - ``fatgate fits``
     - ``verify fits: FAIL``, from ``fatgate verify fits``
   * - ``reversed_dvt_sign_ladder``
     - the same patch
     - ``fatgate fits``
     - ``verify ladder: FAIL``, from ``fatgate verify ladder``
   * - ``p_only_bias``
     - the variant writer lengthens p-channel devices only
     - ``fatgate netlists``
     - ``verify bias: FAIL (delay``, from ``fatgate verify bias --cell sky130_fd_sc_hd__inv_4 --corner tt_hhvt_b10``
   * - ``transposed_table``
     - the table writer puts the current swept at (Vds, Vgs) in the row of (Vgs, Vds), while the figures and bins in memory stay right
     - ``fatgate devices --sample ci``
     - ``verify devices: FAIL (playback``, from ``fatgate verify devices``
   * - ``leakage_complement``
     - the Liberty assembly writes each leakage state under the complement of its ``when``, while the states in memory, their count and the mean stay right, so ``verify liberty`` still passes
     - ``fatgate build --sample ci``, which reads every simulation from the copied cache
     - ``verify leakage: FAIL (leakage at``, from ``fatgate verify leakage --cell sky130_fd_sc_hd__inv_4``
   * - ``swapped_energy``
     - the Liberty assembly writes each arc's falling-output energy as its ``rise_power`` and its rising-output energy as its ``fall_power``, while every table keeps its size
     - ``fatgate build --sample ci``, which reads every simulation from the copied cache
     - ``verify power: FAIL (energy``, from ``fatgate verify power --cell sky130_fd_sc_hd__inv_4 --corner tt_svt_b00``

Each fault builds with the narrowest command that writes what its check reads and checks with the narrowest run of the same check that covers what its patch changes ("Design review of the fatgate architecture", M5). ``p_only_bias`` runs the bias check on inv_4 at ``tt_hhvt_b10`` alone, the corner whose 1.5 ns and 0.5 fF point the patch moves most, ``leakage_complement`` runs the leakage check on inv_4 at both CI corners, and ``swapped_energy`` runs the power check on inv_4 at ``tt_svt_b00``, whose rising and falling energies differ by about 30 fJ at every point. In a copy of the tree at commit 75435de with ``swapped_energy`` applied and the cache copied, ``fatgate build --sample ci --jobs 2`` ran no simulation and took 8.7 s, and ``fatgate verify power --cell sky130_fd_sc_hd__inv_4 --corner tt_svt_b00`` failed in 4.7 s on all six entries, the worst ``fall_power`` at 1.2174 ns and 442.6 fF, 25.60 fJ written against -4.50 fJ direct. The whole checks still run on the clean build in ``fatgate verify all``. In a copy of the tree at commit 89e665e with the patch applied, on two cores that other runs shared, ``fatgate verify bias --cell sky130_fd_sc_hd__inv_4 --corner tt_hhvt_b10`` failed in 7.7 s with the netlists written, at 18 points of which the worst was the fall at 1.5 ns and 0.5 fF, +18.19% (+10.25 ps). In a copy at commit ccb8bae, ``fatgate build --sample ci`` read every simulation from the copied cache in 14.8 s under ``leakage_complement``, and ``fatgate verify leakage --cell sky130_fd_sc_hd__inv_4`` then failed in 2.3 s with both of inv_4's states beyond the bound at each corner.

Under ``reversed_dvt_sign`` the fits solve to the mirrored shifts (+98.6 mV for the n-channel pair, +343.4 mV for the p-channel pair), and ``verify fits`` misses both pairs: the n-channel pair by Ion -22.4%, Ioff -98.7% and a fall +55.6% (+11.29 ps), the p-channel pair by Ion +121.4% and a rise -54.7%. Under the same patch ``verify ladder`` misses every synthetic rung, the worst HHVT on the p channel by -723.6 mV, and finds 10 of the 14 reported thresholds beyond 1 mV of its own run. Under ``p_only_bias`` four delay points of the 54 fail, each with a 1.5 ns slew: inv_4 at ``tt_hhvt_b10`` falls 18.2% (+10.25 ps) late at 0.5 fF and 6.4% (+8.19 ps) at 5 fF, and at ``tt_hsvt_b10`` the fall moves by -15.3% (+7.70 ps) at 0.5 fF and +48.3% (+6.54 ps) at 5 fF. The length comparison fails on every n-channel device of both biased corners. These figures are from ``signoff run signoff/fatgate.toml`` at commit 92ba3f8, and the same runs in ``.ci/run`` at commits 027931c and 53e00f3 printed the same verdict lines. Under ``transposed_table``, in ``.ci/run`` at commit 7ebe6f6, 521 of the 630 playback points missed, the worst at the ``subthreshold`` point of ``nfet_01v8_lvt_w1.00_l0.50_b00.csv`` (Vgs 0.2637 V, Vds 0.9062 V), where the table gave 29.4 uA against 0.863 nA direct.

Integration tests
~~~~~~~~~~~~~~~~~

``cargo test`` runs the unit tests in ``src/`` and the integration tests below, which need the kit and libngspice.

.. list-table::
   :header-rows: 1

   * - file
     - test
     - holds
   * - ``tests/engine.rs``
     - ``operating_point_in_memory``
     - a divider's operating point through one worker
   * - ``tests/engine.rs``
     - ``usage_counts_runs_loads_kept_circuits_and_the_cache``, ``concurrent_runs_share_one_bound``, ``run_inside_a_task_fails_instead_of_waiting``
     - the pool's counters, at most ``--jobs`` sessions and workers for two concurrent runs, and a run from inside a task failing instead of waiting
   * - ``tests/engine.rs``
     - ``key_on_a_kept_circuit_equals_the_key_on_a_fresh_load``, ``copied_tree_finds_its_cache``
     - the cache key does not depend on a kept circuit, and a tree copied to another folder finds its entries
   * - ``tests/cli.rs``
     - ``every_command_outside_the_root_stops_before_writing``, ``a_run_from_the_source_folder_writes_no_build_folder``, ``an_empty_library_variable_fails_before_writing``, ``a_missing_library_path_fails_before_writing``, ``version_prints_the_package_version``, ``help_has_a_line_for_every_option``, ``a_repeated_pending_row_fails_with_both_lines``, ``a_pool_run_gives_plain_lines_every_25_jobs``
     - the root and input checks stop every command before it writes anything, the version and every option's help are printed, a repeated pending row fails with both lines, and progress without a terminal comes as plain lines every 25 jobs and at the end
   * - ``tests/failures.rs``
     - ``unknown_model_fails_with_ngspice_lines``, ``missing_vector_fails``, ``controlled_exit_fails_the_job_and_a_new_worker_serves_the_next``, ``worker_reuses_only_the_deck_it_holds``
     - failed jobs carry ngspice's lines, are not cached, and leave the pool fit for the next job, and a worker refuses to reuse a deck it does not hold
   * - ``tests/kept.rs``
     - ``rise_then_fall_on_a_kept_circuit_equals_fresh_loads``, ``fall_then_rise_on_a_kept_circuit_equals_fresh_loads``, ``gated_stops_on_a_kept_circuit_equal_fresh_loads``, ``without_the_clear_the_second_edge_stops_at_once``
     - opposite edges with their own stop conditions on one kept circuit, in both orders, equal fresh loads, and without the clear the second run stops at its first point (F1)
   * - ``tests/kept.rs``
     - ``missing_vector_on_a_kept_circuit_leaves_a_fresh_load``, ``bad_command_on_a_kept_circuit_leaves_a_fresh_load``, ``changed_values_are_set_again_or_the_circuit_is_loaded_afresh``, ``a_session_prefers_the_worker_that_keeps_its_deck``
     - a failed job is followed by a fresh load whose result equals a fresh run, a value left changed by an earlier job forces a fresh load, and sessions go to the worker that holds their deck
   * - ``tests/stop.rs``
     - ``stop_at_the_last_crossing_leaves_the_inv_4_table``
     - one 15 by 15 inv_4 table at ``tt_svt_b00`` with the stop and with the full stop time agrees within 1e-6 ps on every delay and slew
   * - ``tests/stop.rs``
     - ``negative_delay_at_a_fast_corner_survives_the_stop``
     - inv_4 with ``nfet_01v8_lvt`` and ``pfet_01v8`` at a 1.5 ns slew and the five lightest loads gives negative delays, equal with and without the stop (F3)
   * - ``tests/stop.rs``
     - ``stop_condition_never_met_fails_the_job``, ``count_limit_fails_the_job``, ``bench_runs_under_its_count_limit``
     - a run that never meets its stop condition and a run that reaches its count limit each fail with the job's name, and the bench runs under its limit
   * - ``tests/fits.rs``
     - ``both_pairs_fit``
     - the proof's fit meets Ion and Ioff of both pairs within 0.1%, the n-channel study fit lands near -0.10 V within 5% on both currents, the p-channel study fit near -0.30 V misses on both, its Ion-only shift near -0.228 V more than doubles Ioff, and the p-channel drain and source off-currents at 0.1 V of the target and the fitted device agree within 2% with a run of the ngspice binary
   * - ``tests/fits.rs``
     - ``proof_fit_recovers_a_known_step``
     - a target built from ``fatgate_nfet_01v8`` itself with ``dvt`` -70 mV and ``mu`` 1.15 is recovered within 0.5 mV and 0.5%
   * - ``tests/fits.rs``
     - ``ladder_rungs_meet_their_targets``
     - both channels' synthetic rungs lie within 0.1 mV of their targets, each shift has the sign its rung asks for, and the survey gives every rung at every width and bias and reads each bench threshold back within 1 uV
   * - ``tests/routes.rs``
     - ``length_crosses_a_bin_edge_by_parameter_and_reset``
     - ``alterparam`` and ``reset`` across the 0.18 um bin edge equal a fresh load within one part in a million, and ``alter`` of ``l`` fails
   * - ``tests/routes.rs``
     - ``shift_by_copied_device_equals_shift_by_alter``
     - a ``fatgate_`` device with ``dvt`` equals the kit device with ``delvto`` altered by the same amount within 0.1%, and ``dvt=0`` equals the kit device
   * - ``tests/routes.rs``
     - ``two_parameter_copy_equals_alter_of_delvto_and_mulu0``
     - a ``fatgate_`` device with ``dvt`` -0.1 V and ``mu`` 1.2 equals the kit device with ``delvto`` and ``mulu0`` altered alike, within 0.1% on Ion and Ioff, for an n-channel and a p-channel device
   * - ``tests/routes.rs``
     - ``lib_route_equals_direct_includes``
     - the ``.lib`` route and the direct includes give the same Ion within one part in a million
   * - ``tests/devices.rs``
     - ``biased_sweep_crosses_the_bin_edge_like_a_fresh_load``
     - the sweep of ``nfet_01v8`` and ``pfet_01v8`` at 1/0.17 um with an 8% bias reads back bin 39, flags the crossing and equals a fresh load at 0.1836 um within 1e-6 at every point (P2)
   * - ``tests/devices.rs``
     - ``table_plays_back_the_review_points``
     - the ``nfet_01v8`` 1/0.15 um table at the review's points (Vgs 0.5 V and 1.205 V at Vds 0.905 V) and near threshold in the last Vds interval lies within 5% of an operating point (R5)
   * - ``tests/devices.rs``
     - ``ngspice_takes_bins_as_the_rule_gives``, ``edge_bins_depend_on_how_sizes_are_written``
     - ten sizes within a nanometre of bin limits, written as expressions, land in the bins of ``src/kit/bins.rs``, and under ``ngbehavior=hsa`` a size written as a number takes another bin at an edge with the same current
   * - ``tests/tables.rs``
     - ``own_runs_agree_with_a_swept_table_and_catch_it_transposed``
     - verify's own runs agree with a table that the product swept, and the same table written with its axes exchanged fails the playback
   * - ``tests/mapping.rs``
     - ``small_maps_onto_an_inverter_a_buffer_and_a_nand``, ``an_inverter_alone_cannot_be_mapped``, ``check_maps_every_library_in_order``
     - the design maps onto a test library of an inverter, a buffer and a NAND with the chip area equal to the library's areas times the counts, fails on an inverter alone with ABC's line, and a stale netlist of an earlier run is not judged. The tests need Yosys on PATH.
   * - ``tests/histograms.rs``
     - ``signoff_sample_gives_both_comparisons``, ``kit_counts_match_a_count_by_hand``, ``negative_kit_delays_of_the_real_sample_are_read``, ``files_are_written_and_old_pictures_removed`` and the failure cases
     - a trimmed sample of signoff's results gives both comparisons, one histogram's counts equal a second count that the test makes from the CSV's lines with plain string splitting, the real sample's negative kit delays are read, and missing or stray inputs fail
   * - ``tests/step.rs``
     - ``pwl_alter_takes_effect_without_reset``
     - moving the input ramp by ``alter`` moves the output by the same 100 ps without ``reset``
   * - ``tests/step.rs``
     - ``halving_the_step_moves_no_table_entry``
     - halving the step moves no entry of one 15 by 15 inv_4 table by more than 0.5 ps
   * - ``tests/hand.rs``
     - ``leakage_with_a_high_matches_four_p_channel_off_currents``
     - inv_4's leakage with A high lies within 10% of four times the off-current of one ``pfet_01v8_hvt`` at 1.8 V
   * - ``tests/hand.rs``
     - ``input_capacitance_matches_oxide_overlap_and_wiring``
     - inv_4's input capacitance lies within 25% of the sum of oxide, overlap and wiring capacitance, drawn and lengthened by 10%, and its growth from 0 to 10% lies within 20% of the added Cox W dL scaled by the share of Cox W L that the drawn cell shows
   * - ``tests/verify.rs``
     - ``unshifted_copy_carries_the_kit_device_current``
     - verify's own copy at ``dvt=0`` and ``mu=1`` gives the kit device's currents
   * - ``tests/verify.rs``
     - ``fits_pass_with_the_solved_steps_and_fail_with_the_mirrored_n_step``
     - ``verify fits`` passes on steps that the test solves with verify's own decks and fails when the n-channel ``dvt`` has its sign reversed
   * - ``tests/verify.rs``
     - ``ladder_passes_with_the_solved_shifts_and_fails_with_every_sign_reversed``
     - ``verify ladder`` passes on shifts that the test solves and fails on every synthetic rung when each sign is reversed
   * - ``tests/verify.rs``
     - ``synthetic_corner_passes_and_p_only_bias_is_found_by_length``
     - a product netlist that follows the rule at ``tt_hsvt_b10`` passes, and one biased on p-channel devices only at ``tt_hhvt_b10`` fails the length comparison on each n-channel device while its delays are still measured
   * - ``tests/verify.rs``
     - ``written_capacitance_is_held_to_a_direct_run``
     - a written capacitance 9% off fails the capacitance check, and a missing attribute or a garbled library fails it too
   * - ``tests/verify.rs``
     - ``written_leakage_is_held_to_a_direct_run``
     - direct values pass the leakage check, exchanged or doubled states fail it, and a missing library, corner or netlist fails it too
   * - ``tests/hand.rs``
     - ``leakage_with_a_and_b_high_matches_two_p_channel_off_currents``
     - nand2_1's leakage with A and B high, from the product, lies within 10% of twice the off-current of one of its p-channel devices at the extracted W and L, and the bound tells one device from two and from four
   * - ``tests/rings.rs``
     - ``a_ring_of_three_inverters_oscillates_steadily``, ``a_ring_that_latches_fails_with_its_waveform``
     - a ring of three extracted inv_4 stages through one worker runs at 150 to 300 ps with its ten periods within 1%, and a ring of two, built past the parity check, fails with "no oscillation" and the range of n0
   * - ``tests/rings.rs``
     - ``every_tie_passes_the_parity_check_of_both_samples``
     - every tie inverts its cell by the functions of ``liberty/tt_svt_b00.lib`` and ``liberty/tt_hsvt_b10.lib``, and an even count and xor2_1 with B low are refused
   * - ``tests/rings.rs``
     - ``every_chain_is_timed_with_its_tied_arc``, ``a_missing_or_garbled_spef_fails_the_chain``
     - OpenSTA reads the chain of every tie on both committed libraries with no warning, the tied state's arc gives its delay at every stage on both edges, every stage's load holds the wire, and a missing SPEF, a garbled one and one with a net that no resistor joins each fail. The tests need OpenSTA on PATH.
   * - ``tests/rings.rs``
     - ``report_power_meets_the_hand_sum_of_an_inverter_stage``, ``report_power_weights_every_group_of_the_mux_alike``, ``a_missing_power_script_fails``
     - on both committed libraries the hand sum of inv_4's middle stage lies within 1% of ``report_power``'s and the chain's total is 11 times the stage, mux2i_1's stage internal power at ``tt_svt_b00`` is the mean of its three A0 groups within 0.01% and more than 2% from the ``!A1&!S`` group alone, and a missing power script fails
   * - ``tests/cli.rs``
     - ``rings_refuse_an_even_count_and_a_missing_library_before_running``
     - ``fatgate rings`` without libraries names the missing file, and with the committed libraries and ``--stages 10`` refuses inv_4's ring before any worker starts, writing nothing
   * - ``tests/hand.rs``
     - ``nand2_1_with_both_inputs_high_leaks_under_the_old_floor``
     - nand2_1 with both inputs high leaks less than 5 pA and more than twenty times 0.05 pA, the case that set the leakage check's floor
   * - ``tests/power.rs``
     - ``heaviest_copy_of_a_group_is_held_to_a_settled_run``
     - the settled table run of inv_4's heaviest load group (48 to 300 fF) gives the 300 fF copy's rising energy at a 100 ps input within 1% or 0.01 fJ of one copy run for 20 ns and taken by the definition as written, the same copy stopped at its last slew threshold gives a negative energy that the settling rule refuses, and the settled run leaves every delay and slew of the group bit for bit as the stop left them ("Design review of the fatgate architecture", M3)
   * - ``tests/power.rs``
     - ``a_run_that_does_not_settle_fails_its_energy``
     - a settled run whose stop time comes before its heaviest copy settles fails its job with the stop condition, and a settled run without its quiescent power fails
   * - ``tests/hand.rs``
     - ``rising_energy_of_inv_4_is_its_own_output_charge``
     - inv_4's written ``rise_power`` at its fastest slew and 300 fF, from the product's settled runs through the Liberty writer and read back, lies within 25% of C_out x VDD^2, where C_out is the charge that the supply gives the cell alone over a settled falling input divided by VDD, and the sum of ``rise_power`` and ``fall_power`` lies within 3% of it, so that half, twice and the falling energy all fail
   * - ``tests/verify.rs``
     - ``written_energy_is_held_to_a_direct_run``
     - inv_4's energies at verify's own points pass the power check, exchanged rise and fall fail it, a doubled rise fails alone, a group with a wrong ``when`` is named as missing and unexpected, and a missing library or netlist fails it too

Limits
------

.. list-table::
   :header-rows: 1

   * - bound
     - figure
     - guards
   * - Ion and Ioff of the two-parameter fit against the foundry device
     - 5%
     - the fitted-step proof, in ``fatgate verify fits``
   * - each inverter edge of the two-parameter fit against the foundry device
     - 5% or 2 ps, whichever is larger
     - the fitted-step proof in a cell, in ``fatgate verify fits``
   * - convergence of the two-parameter fit
     - both currents within 0.1%, in at most 12 Newton iterations
     - the fitted ``dvt`` and ``mu``
   * - step of the two-parameter fit
     - ``dvt`` at most 0.1 V an iteration, ``mu`` held within 0.5 to 2
     - a Newton step that leaves the model's range
   * - synthetic rung against its threshold target
     - 0.1 mV by bisection within -0.6 to 0.6 V, at most 30 bisections
     - every synthetic rung's ``dvt``
   * - synthetic rung against its target, and each reported threshold against a direct run
     - 1 mV
     - the ladder, in ``fatgate verify ladder``
   * - threshold sweep
     - 1 mV steps, abs(Vgs) from -0.9 to 1.8 V, level 100 nA x W/L
     - every constant-current threshold
   * - gmin pair, 1e-15 against 1e-16
     - 1% or 0.05 pA, whichever is larger
     - Ioff and every leakage state
   * - resolution of the study's fit
     - 0.1 mV
     - the one-parameter ``dvt`` and the Ion-only shift
   * - bracket of the study's fit
     - eight probes from 50 mV to 6.4 V
     - a fit with no root fails
   * - off-currents of the fits
     - abs(Vds) of 1.8, 0.9 and 0.1 V, drain and source
     - how far the match of Ioff reaches
   * - lightest load
     - 0.5 fF
     - the start of the load index
   * - heaviest load
     - output slew at the default maximum transition (1.5 ns), bracket within 1%
     - the end of the load index
   * - table time step
     - a fifth of the group's fastest output slew, at most 5 ps and at most a fifth of the input slew
     - delays and slews at every load
   * - load groups
     - three decks of five loads
     - the cost of a table point
   * - halving the step
     - no entry moves more than 0.5 ps
     - the step rule, in ``tests/step.rs``
   * - shift by ``dvt`` and ``mu`` against ``alter`` of ``delvto`` and ``mulu0``
     - 0.1%
     - the shifted-device file, in ``tests/routes.rs``
   * - inv_4 leakage with A high against four p-channel off-currents
     - 10%
     - the leakage measurement, in ``tests/hand.rs``
   * - settling time
     - three times the group's slowest output slew plus 100 ps after the ramp, eight times the maximum transition in the load search
     - the output crosses its last threshold
   * - slews in one table job
     - 5
     - the length of one session
   * - gate-length bias
     - 0, 4, 6, 8 or 10%
     - corner names and library names
   * - device length in a variant netlist against drawn times (1 + bias)
     - 1e-6 um
     - the variant writer, in ``fatgate verify bias``
   * - delay of the variant netlist against the independent rewrite
     - 5% or 2 ps, whichever is larger, at 3 slews by 3 loads on both edges
     - the variant writer, in ``fatgate verify bias``
   * - written input capacitance against a direct run
     - 5%
     - the capacitance measurement, in ``fatgate verify capacitance``
   * - input capacitance against oxide, overlap and wiring
     - 25% on the total, 20% on the growth from 0 to 10% bias
     - the capacitance measurement, in ``tests/hand.rs``
   * - count limit of a transient
     - four times its stop time divided by its maximum step, plus 100 points
     - a run that does not end, in the workers and in verify's decks
   * - stop at the last crossing
     - after the end of the input ramp, once the heaviest copy crosses its last slew threshold, and before the run's stop time
     - the length of every load-search and probe transient
   * - stop once settled
     - after the end of the input ramp, once the heaviest copy stands within 0.1% of the supply from its final rail, and before the run's stop time
     - the length of every table transient
   * - sessions at once
     - ``--jobs``
     - the workers of the pool, for every concurrent run
   * - plain progress lines
     - one every 25 finished jobs, and one at the end
     - the build's log without a terminal
   * - Liberty numbers
     - 7 significant digits, plain decimals up to 12 characters
     - every number that the writer prints
   * - cache include depth
     - 8
     - a loop of includes
   * - ``cell_leakage_power`` read back
     - equal to the mean of the written states, rounded to 7 significant digits
     - the Liberty writer
   * - kit median error at ``tt_svt_b00``
     - 10%
     - the ``[[goal]]`` of signoff
   * - leakage against the independently built netlist
     - 5% or 0.05 pA, whichever is larger
     - every leakage state, in ``fatgate verify leakage``
   * - settled copy
     - within 0.1% of the supply from its final rail
     - every energy, in the table runs, the input energy runs and ``fatgate verify power``
   * - settled run's stop time
     - three times the group's settling time after the ramp, a bound the stop condition ends
     - every table transient
   * - window of a held input's energy
     - the ramp and 1 ns after it, at a fortieth of the ramp and at most the lightest group's step
     - every input's energy, and its check in ``fatgate verify power``
   * - written energy against the independently built netlist
     - 5% or 0.05 fJ, whichever is larger, at fixed points between the index points, and the runs at two steps within 0.05 fJ
     - every energy, in ``fatgate verify power``
   * - inv_4's rising energy against C_out x VDD^2
     - 25%, and 3% for the sum of rise and fall
     - the energy definition, its units and its rise and fall, in ``tests/hand.rs``
   * - ring mean supply current against an ngspice-binary run of verify's own ring
     - 5%
     - the ring's current, in ``fatgate verify rings``
   * - predicted ring period against the transistor-level ring
     - 10%
     - the OpenSTA chain and the libraries' tables, in ``fatgate rings``
   * - spread of a ring's ten periods after the first three
     - 1% of their mean
     - a ring that has not settled, in ``fatgate rings``
   * - stages of a ring
     - odd, at least 3, 11 by default
     - the parity check, before anything runs
   * - ring probe
     - 2 ns doubled up to 64 ns, two rises of n0
     - a ring that does not oscillate
   * - ring time step
     - a twentieth of the probe's fastest edge, at most 2 ps
     - the ring's period and current
   * - chain slew iteration
     - both input slews within 0.1 ps of the output's, at most 50 passes
     - the predicted period
   * - arc named as OpenSTA's
     - its table within 0.01 ps of OpenSTA's delay at every stage of the edge
     - the arc column of the ring report
   * - hand sum of mux2i_1's period against its ring
     - 10%
     - the chain's tables, in ``fatgate rings``
   * - inv_4's ring current over its least current
     - 1 to under 2
     - the ring's current, in ``fatgate rings``
   * - current predicted by ``report_power`` against the ring's mean supply current
     - 10%
     - the libraries' internal power, switching and leakage and the chain's activity, in ``fatgate rings``
   * - hand sum of inv_4's middle stage at ``tt_svt_b00`` against ``report_power``'s power of that stage
     - 1%
     - the power set-up, its units and a doubled or halved energy, in ``fatgate rings``
