.. ------------------------------------------------------------------------
.. crossings.rst  each block's shortest bench where the ranges cross
.. ------------------------------------------------------------------------

=====================
Crossings of corners
=====================

The specification asks for each block's shortest bench to run once,
outside CI, at the crossings of its ranges. ``make crossings`` runs them
from benches/crossings.toml, which adds the eight crossings below to the
corners of signoff/bomreadguard.toml and lists the block benches that have
no row of their own.

Run: ``make crossings JOBS=3`` on 2026-12-25 (``signoff sim
benches/crossings.toml ... --samples 0``), log in
build/records/crossings.log, about 65 CPU minutes in all. The column and
the generator ran on their extracted netlists (capacitance only), every
other block on its schematic.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - tt_cold_low, tt_cold_high
     - tt
     - 1.08 and 1.32 V
     - -40 C
     - typical
   * - tt_hot_low, tt_hot_high
     - tt
     - 1.08 and 1.32 V
     - 85 C
     - typical

Verdict
=======

Every row of the specification that these benches carry is met at every
crossing, and every block works at every crossing: macro_short reads all
64 bits and column_rw and column_split read without error. One figure of
the plan is over its budget: the VDDP droop while sixteen sense amplifiers
fire reached 66.0 mV against the plan's 50 mV at 1.32 V, and was over the
budget at typical as well. More decoupling then brought it to 43.8 mV at
fast and ff_wcs (section `VDDP droop`_).

The extracted wiring of the column and the generator is a fixed
capacitance, so it does not follow the kit's wcs and bcs capacitor
corners; those corners reach only the kit's devices (the generator's rppd
ladder and cap_cmim reservoir). ss_cold and ss_bcs therefore differ only
in the generator's figures.

Rows
====

Figures as the benches print them, in the order of the crossings above
(ss_cold, ff_hot_low, ff_wcs, ss_bcs, tt_cold_low, tt_cold_high,
tt_hot_low, tt_hot_high). Read Vmin is swept at -40 C at every crossing,
as its row asks.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_cold
     - ff_hot_low
     - ff_wcs
     - ss_bcs
     - tt_cold_low
     - tt_cold_high
     - tt_hot_low
     - tt_hot_high
   * - macro_short bits read (at least 64)
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
   * - RSNM, mV (at least 90)
     - 322.68
     - 167.13
     - 130.34
     - 322.61
     - 287.91
     - 276.81
     - 220.34
     - 196.38
   * - write margin, mV (at least 100)
     - 176.04
     - 367.2
     - 546.48
     - 176.04
     - 224.64
     - 386.76
     - 314.28
     - 479.16
   * - read Vmin, V (at most 0.90)
     - 0.515
     - 0.415
     - 0.415
     - 0.515
     - 0.465
     - 0.465
     - 0.465
     - 0.465
   * - smallest trim step, mV (at least 15)
     - 26.258
     - 21.303
     - 22.53
     - 26.206
     - 24.685
     - 25.936
     - 23.17
     - 24.402
   * - largest trim step, mV (at most 35)
     - 26.318
     - 21.698
     - 22.907
     - 26.266
     - 24.763
     - 26.018
     - 23.471
     - 24.691
   * - generator phase margin, deg (at least 60)
     - 68.717
     - 67.758
     - 66.606
     - 68.331
     - 69.385
     - 67.697
     - 68.348
     - 66.632
   * - generator start-up, ns (at most 1000)
     - 347.31
     - 222.98
     - 240.52
     - 318.49
     - 298.29
     - 256.86
     - 255.8
     - 234.13
   * - wordline to SAE, ns (at most 0.27)
     - 0.258
     - 0.164
     - 0.11
     - 0.258
     - 0.206
     - 0.124
     - 0.216
     - 0.142

The read access, power, leakage and mismatch rows are not run at the
crossings: their benches are not a block's shortest bench.

Block figures
=============

The block benches have no row of their own. Their figures at the same run:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ff_wcs
     - ss_bcs
     - tt_cold_low
     - tt_cold_high
     - tt_hot_low
     - tt_hot_high
   * - VWL, mV
     - 893.56
     - 926.93
     - 1159
     - 893.71
     - 904.71
     - 1136.4
     - 914.2
     - 1146.2
   * - generator static current, uA (plan: 25)
     - 18.849
     - 21.751
     - 23.759
     - 18.858
     - 19.974
     - 22.405
     - 20.716
     - 22.764
   * - generator unity gain, MHz
     - 2.95
     - 2.29
     - 2.30
     - 3.26
     - 2.88
     - 3.23
     - 2.21
     - 2.44
   * - split at SAE in the single read, mV
     - 205.9
     - 295.03
     - 367.5
     - 205.4
     - 249.92
     - 357.16
     - 293.31
     - 392.55
   * - column_rw read errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - column_rw sense resolve, ps
     - 185.04
     - 131.33
     - 101.11
     - 185.03
     - 151.16
     - 98.0
     - 162.61
     - 105.92
   * - column_rw SAE to Q, ps
     - 416.14
     - 269.6
     - 190.64
     - 416.14
     - 330.25
     - 206.5
     - 333.07
     - 225.64
   * - column_rw write of a 0, ps
     - 168.34
     - 154.51
     - 118.39
     - 168.34
     - 151.56
     - 128.72
     - 172.49
     - 137.44
   * - column_rw bitline restore, ps
     - 390
     - 270
     - 221.69
     - 390
     - 320
     - 243.61
     - 350
     - 271.24
   * - sense_resolve, 100 mV split, ps
     - 243.99
     - 228.98
     - 182.23
     - 243.99
     - 215
     - 154.14
     - 250
     - 195.95
   * - sense_resolve SAE to Q, ps
     - 528.94
     - 374.17
     - 277.31
     - 528.94
     - 429.79
     - 279.42
     - 450
     - 316.26
   * - WLEN_N to wordline, ps
     - 294.09
     - 164.91
     - 113.78
     - 294.11
     - 226.44
     - 136.9
     - 214.07
     - 141.34
   * - wordline swing, % of VWL
     - 99.37
     - 99.36
     - 99.42
     - 99.31
     - 99.36
     - 99.39
     - 99.36
     - 99.37
   * - VDDP droop, mV (plan: 50)
     - 45.5
     - 52.7
     - 66.0
     - 45.5
     - 46.8
     - 60.0
     - 52.0
     - 65.0
   * - header DC drop, mV
     - 11.5
     - 13.4
     - 13.8
     - 11.5
     - 11.0
     - 10.8
     - 14.5
     - 14.5
   * - Q swing in the droop bench, mV
     - 1068.4
     - 1066.5
     - 1306.1
     - 1068.4
     - 1068.9
     - 1309
     - 1065.3
     - 1305.4
   * - READY after reset, RTL sequencer, ns
     - 5.36
     - 5.33
     - 5.31
     - 5.36
     - 5.34
     - 5.32
     - 5.34
     - 5.32

VDDP droop
==========

power_switch_droop fires sixteen sense amplifiers at once through the
header, with the rest of the gated domain as a 7.06 kOhm load. The droop
is over the plan's 50 mV budget wherever the devices are fast or the
supply is 1.32 V: 52.7 mV at ff_hot_low, 60.0 and 65.0 mV at tt at
1.32 V, and 66.0 mV at ff_wcs. It is over the budget at the
specification's corners as well: ``signoff sim benches/crossings.toml
power_switch_droop --corner fast,typical`` on the same day read 66.0 mV at
fast and 56.0 mV at typical. The 35 mV of note 3.1 of doc/design_notes.rst
was read when the decoupling was first mended, and the bench was not run
again after the sense amplifier changed (note 3.8). The sense amplifiers
still resolve, every Q swings to within 15 mV of VDDP, and macro_short
reads every bit at every crossing, so no row moves. The bench drives SAE
through buf_8, where the core now has buf_4 (note 5.2 of the design
notes), so it overstates the edge rate of the burst a little.

The droop scales with the charge of the burst over the decoupling (about
8 pF of NMOS gate in this run), and that charge grows with the supply.
After this run the bench's SAE buffer became buf_4, as in the core, and
the decoupling grew to 14 pF (1,120 um2, note 3.9 of doc/design_notes.rst).
``signoff sim benches/crossings.toml power_switch_droop --corner
fast,typical,ff_wcs,tt_hot_high`` then read 43.8 mV at fast and at ff_wcs,
35.6 mV at typical and 42.2 mV at tt_hot_high, all on the schematic. The
other crossings were not run again with the larger decoupling.
