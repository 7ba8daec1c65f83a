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
costs about 20 CPU minutes. ``make wakeup-corners`` runs it at the other
four corners of the specification.

Run: ``make wakeup-corners JOBS=3`` on 2026-12-25 (``signoff sim
signoff/bomreadguard.toml macro_wakeup --corner slow,fast,sf_cold,fs_hot``),
log in build/records/wakeup_corners.log. The column and the generator ran
on their extracted netlists (capacitance only), every other block on its
schematic, with the 14 pF VDDP decoupling of note 3.9 and the counter of
note 3.10 of doc/design_notes.rst.

Results
=======

The table gives every figure that the bench prints. READY is timed from
the release of RST_N, the rail's settling from the fall of PD (the last
point at which VWL is more than 5 mV from its idle level), and the margin
is the time from that point to READY. The highest wordline before READY is
read on the addressed row (word 3).

.. list-table:: macro_wakeup at four corners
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
     - 376.13
     - 197.98
     - 279.61
     - 273.89
   * - READY after the rail has settled, ns
     - 283.72
     - 461.83
     - 380.23
     - 385.94
   * - VDDP at READY, V
     - 1.0798
     - 1.3195
     - 1.0798
     - 1.0798
   * - highest wordline before READY, mV
     - 57.3
     - 38.3
     - 47.2
     - 39.4
   * - timepoints
     - 13,844
     - 13,857
     - 13,868
     - 13,802
   * - analysis time, s
     - 1,772
     - 1,353
     - 1,756
     - 1,102

Verdict
=======

Every corner reads all 32 bits, ignores the request made during the count
and raises READY at least 283 ns after the rail has settled, so the project
rows wakeup_function (at least 32 bits) and wakeup_ready_after_rail (at
least 0 ns) hold at all five corners. No wordline rises more than 58 mV
before READY. The smallest margin is at slow, where the generator's
start-up is slowest. The run was made on a machine with eight cores and
up to eleven runs at once, so its analysis times are longer than on an
idle machine.
