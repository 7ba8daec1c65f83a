.. ------------------------------------------------------------------------
.. wakeup_corners.rst  whole-macro wake-up at the other corners
.. ------------------------------------------------------------------------

=========================
Wake-up at other corners
=========================

macro_wakeup runs the whole macro with the product's sequencer (RTL through
d_cosim, wake-up count 512) from standby: PD falls, RST_N rises 20 ns later,
a write requested during the count must be ignored, READY rises, word 3 is
read, written and read back. CI runs it at typical only, because one run
costs about 10 CPU minutes. ``make wakeup-corners`` runs it at the other
four corners of the specification, from benches/wakeup_corners.toml, which
doubles every time-out.

Every run below simulated the column and the generator from their
extracted netlists (capacitance only) and every other block from its
schematic. READY is timed from the release of RST_N, the rail's settling
from the fall of PD (the last point at which VWL is more than 5 mV from its
idle level), and the margin is the time from that point to READY. The
highest wordline before READY is read on the addressed row (word 3).

Runs
====

The runs were made on 2026-12-25, in this order.

.. list-table:: Wake-up runs
   :header-rows: 1

   * - run
     - command
     - design
     - outcome
   * - A
     - ``make wakeup-corners JOBS=3`` (40-minute time-out)
     - 14 pF on VDDP (note 3.9 of doc/design_notes.rst) and the counter of
       note 3.10, with the five-unit reservoir
     - every corner ran and met both project rows
   * - B
     - ``make wakeup-corners JOBS=4`` (40-minute time-out), beside
       ``make crossings`` and a macro_rw run
     - as A, with the eight-unit reservoir of note 2.10 and the wordline
       shields of note 6.5
     - fs_hot ran and met both rows; slow, fast and sf_cold had not
       finished after 40 minutes and gave no figure
   * - C
     - ``make wakeup-corners JOBS=3 WAKEUP_CORNERS=slow,fast,sf_cold``
       (80-minute time-out), at low priority beside CI
     - as B
     - stopped after 45 CPU minutes at each corner with no figure, so that
       CI's own wake-up run beside it could finish within its time-out
   * - D
     - ``make wakeup-corners JOBS=3 WAKEUP_CORNERS=slow,fast,sf_cold``
       (80-minute time-out), alone on the machine
     - as B, with the KLU solver of note 4.10
     - slow and fast ran and met both rows; sf_cold found no operating
       point and gave no figure
   * - E
     - ``make wakeup-corners JOBS=4`` (80-minute time-out), alone on the
       machine
     - as D, with gmin 1e-14 S in the deck (note 4.10): the final design
     - every corner ran and met both project rows

Results
=======

The first table gives every figure that the bench prints in run E, the
final design and deck. Runs D and E gave the same figures at slow and fast
(the highest wordline before READY at slow read 41.536 mV in D and
41.538 mV in E).

.. list-table:: macro_wakeup, run E
   :header-rows: 1

   * - figure
     - slow
     - fast
     - sf_cold
     - fs_hot
   * - bits read correctly (of 32)
     - 32
     - 32
     - 32
     - 32
   * - READY after RST_N, ns
     - 639.85
     - 639.81
     - 639.84
     - 639.83
   * - rail settled within 5 mV, ns
     - 497.03
     - 238.88
     - 364.24
     - 360.01
   * - READY after the rail has settled, ns
     - 162.82
     - 420.93
     - 295.60
     - 299.82
   * - VDDP at READY, V
     - 1.0798
     - 1.3195
     - 1.0798
     - 1.0798
   * - highest wordline before READY, mV
     - 41.5
     - 24.8
     - 25.6
     - 25.6
   * - timepoints
     - 13,846
     - 13,857
     - 13,869
     - 13,802
   * - analysis time, s (four runs side by side)
     - 615
     - 625
     - 618
     - 612

The table below keeps the figures of the earlier runs A and B, which
simulated the earlier designs named under Runs.

.. list-table:: macro_wakeup, runs A and B
   :header-rows: 1

   * - figure
     - slow (A)
     - fast (A)
     - sf_cold (A)
     - fs_hot (A)
     - fs_hot (B)
   * - bits read correctly (of 32)
     - 32
     - 32
     - 32
     - 32
     - 32
   * - READY after RST_N, ns
     - 639.85
     - 639.81
     - 639.84
     - 639.83
     - 639.83
   * - rail settled within 5 mV, ns
     - 376.13
     - 197.98
     - 279.61
     - 273.89
     - 360.01
   * - READY after the rail has settled, ns
     - 283.72
     - 461.83
     - 380.23
     - 385.94
     - 299.82
   * - VDDP at READY, V
     - 1.0798
     - 1.3195
     - 1.0798
     - 1.0798
     - 1.0798
   * - highest wordline before READY, mV
     - 57.3
     - 38.3
     - 47.2
     - 39.4
     - 25.6
   * - timepoints
     - 13,844
     - 13,857
     - 13,868
     - 13,802
     - 13,802
   * - analysis time, s
     - 1,772
     - 1,353
     - 1,756
     - 1,102
     - 991

Verdict
=======

Run E met both project rows at every corner with the final design:
wakeup_function (all 32 bits, the write requested during the count
ignored) and wakeup_ready_after_rail (READY at least 162.8 ns after the
rail has settled, at slow, where the eight-unit reservoir settles the rail
at 497 ns, against 376 ns with five units in run A). CI's own run covers
typical. The wake-up rows are therefore met at all five corners of the
specification, four of them in this record outside CI.
