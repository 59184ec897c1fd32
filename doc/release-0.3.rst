Release 0.3
===========

Release 0.3 adds ring oscillators to the characterised libraries, because ring frequency and supply current across the flavours are what the shuttle team will measure ("fatgate architecture", section Oscillators (release 0.3)). The rings run at transistor level, their chains are timed in OpenSTA from the written libraries, and a file of measured rings is fitted back to the threshold shift of each flavour. This note lists what the release holds, the temperatures of the measurement file that it fits, and the rows of ``signoff/pending`` that stand at the commit of this note.

Contents
--------

.. list-table::
   :header-rows: 1

   * - part
     - commands
     - state at the commit of this note
   * - Rings and chains: an odd ring of every cell but buf_1 at each corner, 11 stages by default, with a parity check before anything runs, run at transistor level through the worker pool for its frequency and mean supply current
     - ``fatgate rings``
     - built. CI runs the rings of inv_4 and mux2i_1 at ``tt_svt_b00`` and ``tt_hsvt_b10``. The release build's ``fatgate rings --sample full`` runs every ring at the 35 corners of the matrix, and it was not run for this note.
   * - The OpenSTA comparison: the chain timed with the arcs of its tied states, its predicted period within 10% of the ring's, and the hand checks of mux2i_1's period and inv_4's current
     - ``fatgate rings``
     - built
   * - The rings' own check: each ring's mean supply current within 5% of an ngspice-binary run of a ring that verify builds by its own rule
     - ``fatgate verify rings``
     - built
   * - Internal power in every library from settled runs, and ``fatgate verify power``
     - ``fatgate build``, ``fatgate verify power``
     - built
   * - The ring current predicted from the libraries by OpenSTA's ``report_power`` within 10% of the ring's, with one stage summed by hand
     - ``fatgate rings``
     - built; fails on xor2_1's rings
   * - The threshold fit: one shift a flavour fitted to the frequency and current of measured rings, with synthetic rings at known shifts for CI and the release build
     - ``fatgate osc synth``, ``fatgate osc fit``
     - built

The manual's sections Rings and Threshold fit give the design, the bounds and the figures of each part.

Temperatures
------------

The release build fits ``build/osc/synth.csv`` as ``fatgate osc synth --sample full`` writes it. That file holds rows at these temperatures.

.. list-table::
   :header-rows: 1

   * - temperature
     - rows
     - inside -40 to 125 C
   * - -40 C
     - ``inv_4_svt_b00_-40C_1.8V``
     - yes
   * - 25 C
     - the other eleven
     - yes
   * - 125 C
     - ``inv_4_svt_b00_125C_1.8V``
     - yes

No row lies outside -40 to 125 C, so none is extrapolated. The file that CI fits, from ``fatgate osc synth --sample ci``, holds one row at 25 C. The rings at -40 and 125 C ran on the kit's device models at those temperatures, and no figure at 125 C was compared with a kit library, whose hottest hd corner is 100 C. A measured file is fitted at its own temperatures, and ``build/reports/oscfit.md`` states each of them and marks any outside -40 to 125 C as extrapolated.

In ``fatgate osc fit build/osc/synth.csv --grid full --known build/osc/synth_shifts.csv --jobs 2 --no-cache`` at commit 513ddbd, on that file of ``fatgate osc synth --sample full --jobs 2 --no-cache`` at the same commit, every flavour's fitted shift lay within 0.0003 mV of the shift that synth applied.

.. list-table::
   :header-rows: 1

   * - flavour
     - rows
     - temperatures
     - applied (mV)
     - fitted (mV)
     - applied less fitted (mV)
   * - llvt
     - 1
     - 25 C
     - -47
     - -47.0001
     - +0.0001
   * - lvt
     - 1
     - 25 C
     - +34
     - +33.9997
     - +0.0003
   * - slvt
     - 1
     - 25 C
     - -13
     - -12.9998
     - -0.0002
   * - svt
     - 5
     - -40, 25 and 125 C
     - +17
     - +17.0001
     - -0.0001
   * - hsvt
     - 3
     - 25 C
     - -23
     - -22.9999
     - -0.0001
   * - hvt
     - 1
     - 25 C
     - +41
     - +41.0000
     - -0.0000
   * - hhvt
     - 1
     - 25 C
     - -8
     - -8.0001
     - +0.0001

Pending list
------------

At the commit of this note, ``signoff/pending`` holds these rows.

.. list-table::
   :header-rows: 1

   * - row
     - what is open
     - part of release 0.3
   * - ``project:unbuilt:later``
     - the ss and ff corners, the 3.3 V devices in level-shifter benches and the flavour-assignment study
     - no, later work
   * - ``project:budget:ci_time``
     - CI took 3422 s on 2 cores at commit 48d87ab, against the plan's 45 minutes
     - yes, since the settled energy runs and ``fatgate verify power`` added the most
   * - ``project:unmet:xor2_1_ring_current``
     - the current that ``report_power`` predicts for xor2_1's rings fails the bound of 10% of the ring's mean supply current, because OpenSTA weights the ``B`` and ``!B`` groups of pin A equally while the ring holds B high
     - yes, the ring current predicted from the libraries
   * - ``matrix:liberty:sky130_fd_sc_hd__inv_4/tt_lvt_b06/present``
     - inv_4 left out of the matrix library of ``tt_lvt_b06``, because signoff's arcs check found its falling delay between grid points at a slew of 1244 ps and 25.03 fF 2.01 ps (5.9%) short of ngspice, past the bound of 5% or 2 ps
     - no, the matrix of release 0.2

No release is tagged while the list holds a row, so release 0.3 is not tagged at the commit of this note. ``tests/release.rs`` holds this table to ``signoff/pending``, so that every row of the list is named here and every row named here stands in the list.
