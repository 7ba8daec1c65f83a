.. ------------------------------------------------------------------------
.. datasheet.rst  bomreadguard 16 x 16 SRAM macro datasheet
.. ------------------------------------------------------------------------

===========================================
bomreadguard 16-word x 16-bit SRAM macro
===========================================

1. Description
==============

bomreadguard is a single-port 6T SRAM macro of 16 words of 16 bits on IHP
SG13G2 with sg13_lv devices at 1.2 V. It serves as the line buffer of an
image-sensor readout chip. One word is one row, so every cell on an open
wordline is read or written and no cell is half-selected.

The bit cell is kept near its minimum cell ratio (pull-down to access W/L
0.5), which saves area and bitline load. Read stability comes from a
wordline underdrive instead: the wordline drivers run from a rail VWL below
VDD, set by a diode-connected replica of the access device, an rppd ladder
with a 3-bit trim and a two-stage Miller buffer with a reservoir of
cap_cmim and thin-oxide NMOS gate capacitance. The underdrive follows the
access device's threshold, so it grows in the cold. Read margin is
nevertheless smallest at fast, 1.32 V, 85 C, where the access device is
strongest, and largest at slow, -40 C (read static noise margin, section 4),
so the fast corner sets the trim code. The code is chosen once on the
typical die at 27 C and held at every corner.

A sequencer places precharge, wordline, the sense enable window and write
enable on eight edges of an 800 MHz clock, so one access takes 10 ns
(100 MHz). Within a read, SAE is timed by a replica bitline: sixteen cells
of the drawn geometry on a replica row that rises with the read row, whose
bitline trips an inverter and fires SAE through a driver into the sixteen
sense amplifiers, and the read row closes as SAE rises.

The diagram shows the signal flow of one access.

.. code-block:: text

    CLK 800 MHz --> sequencer --> LATCH PRE_N WLEN SAE_EN WDEN, READY
    CS WE RST_N -->     |                  |      |
    A[3:0] ------------------------> row_decoder (input latch, NAND-NOR,
    IBIAS 10 uA --> wl_generator -VWL->  VDDP inverter, driver on VWL) --WL[15:0]--> 16 x column --> Q[15:0]
    TRIM[2:0]   -->  (replica, rppd      |  replica row path --RWL--> replica_column --RBL-->
    PD          -->   ladder, Miller     |                    sense_timer --SAE--> 16 x column
                      buffer, cmim       |      (trip, SAE_EN gate, driver; sae_n closes the rows)
                      and MOS reservoir) D[15:0] --> (16 bitcells, precharge, sense_amp, write_driver)
    PD --> power_switch (long PMOS header): VDD --> VDDP

The array, the replica column, the precharge devices and the generator sit
on VDD. The decoder, sense timer, sense amplifiers, latches, write drivers,
phase buffers and the sequencer sit on VDDP behind the power switch, which
PD opens.

2. Pins
=======

The macro cell ``bomreadguard`` (cells/bomreadguard.spice) has the following
pins.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, -40 to 85 C
   * - CLK
     - in
     - 800 MHz clock, eight periods make one macro cycle, high for 0.60 to 0.65 ns
   * - RST_N
     - in
     - sequencer reset, active low
   * - CS
     - in
     - cycle request, sampled at every rising CLK edge while the sequencer is
       idle and READY is high
   * - WE
     - in
     - write when high, sampled with CS
   * - A[3:0]
     - in
     - word address, latched on the launching edge
   * - D[15:0]
     - in
     - write data, latched on the launching edge
   * - Q[15:0]
     - out
     - read data, held until the next read, not valid while PD is high
   * - READY
     - out
     - high once the wake-up count has run after reset, requests are ignored
       while low
   * - TRIM[2:0]
     - in
     - underdrive code, static, 0 is the least underdrive
   * - PD
     - in
     - standby, active high
   * - IBIAS
     - in
     - 10 uA bias current sunk by the generator

CLK drives four flip-flop clock pins and an AND2 of the kit with no buffer
between. In the routed layout their Liberty pin capacitance at typical is
12.4 to 15.4 fF and the extracted wire adds 10.1 fF, so the pin carries
about 25 fF (clk_pin_cap_ff = 25.44 in the sequencer_flow run of the
clean-clone CI run of commit b60346a). Its charge comes from the clock's
driver and is not part of the power figure (about 29 uW at 800 MHz and
1.2 V).

3. Operation and timing
=======================

3.1 Macro cycle
---------------

A macro cycle starts at the first rising CLK edge at which the sequencer is
idle and CS is high. A cycle requested at the edge that ends the previous one
runs back to back with it. The table gives the phases of each step, numbered
by the rising edge that starts it.

.. list-table::
   :header-rows: 1

   * - step
     - read
     - write
   * - 0
     - LATCH low (A and D held), PRE_N high, WLEN high: the read row and the
       replica row open, SAE rises when the replica bitline trips, and the
       rows close as SAE rises
     - LATCH low (A and D held), PRE_N high
   * - 1
     -
     - WLEN high, WDEN high
   * - 2
     -
     -
   * - 3
     - WLEN low (the rows close here if SAE has not closed them)
     - WLEN low
   * - 4
     - SAE_EN low: SAE falls and Q is held by the latch
     - WDEN low
   * - 5 to 7
     - PRE_N low, LATCH high
     - same

A read's row opens from the launching edge because its address is set up
2.5 ns before that edge through the open latches and the bitlines were
precharged in steps 5 to 7. At slow the read's SAE comes 1.57 ns after the
launching edge, in step 1. A replica that never trips leaves SAE low: the
rows close at the step 3 edge and Q keeps its last value, a failed read
rather than a hang. SAE_EN is the read flag of the replica row, high while
the sequencer is idle with WE low and through steps 0 to 3 of a read. It
falls a whole step after WLEN, so the row gate never sees SAE reset while
WLEN is still high.

3.2 Timing rules
----------------

CS is sampled by the sequencer's counter at every rising CLK edge, and WE by
a latch that closes as the launching edge moves the counter. The sequencer's
flow (flow/sequencer.sdc) gives CS 0.6 ns of setup and 0.1 ns of hold and WE
0.6 ns of each, measured from the CLK pin. CLK reaches the counter's
flip-flops with no buffer, and their clock pins switch less than 1 ps after
the CLK pin in the routed layout at both Liberty corners. A and D feed the
transistor latches of the decoder and the write drivers, whose setup and
hold are those that the benches run, and the benches' rules for WE cover
the flow's. RST_N and PD are asynchronous.

SAE is timed by the replica bitline, not by a clock edge, so the CLK high
time bears only on the sequencer's own timing. A read's row opens at the
launching edge, so A must meet its setup there, and WE too, which sets the
replica row's read flag. The benches run CLK high for 0.65 ns. The table
gives the rules that the benches run.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - CLK high time
     - 0.60 to 0.65 ns
   * - CS setup before the launching edge at the CLK pin, and low at the edge
       before it
     - 0.6 ns
   * - CS hold after a rising edge at the CLK pin
     - 0.1 ns
   * - A, D and WE setup before the launching edge
     - 2.5 ns
   * - A, D and WE hold after the launching edge
     - 7.5 ns
   * - PD changes
     - only while no cycle is in progress
   * - RST_N
     - low while PD is high, and for at least 20 ns after PD falls
   * - wake-up count after RST_N rises
     - 512 clock periods (640 ns)

3.3 Read access path
--------------------

Read access time runs from the 50% point of the launching CLK edge to the
50% point of Q, on the critical column at the far end of the wordline and
of the SAE line. The table gives the path of column_read at slow, -40 C, on
the extracted columns, as it printed it in the clean-clone CI run of commit
b60346a on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - point
     - from the launching edge (ns)
     - segment (ns)
   * - wordline 50% (s3 flop, wordline NOR3, row gate, row NOR, VDDP inverter, driver)
     - 1.124
     - 1.124 after the launching edge
   * - replica row 50% (the same path to the replica row)
     - 1.118
     - 0.006 ahead of the read row
   * - replica bitline 50% (sixteen replica cells)
     - 1.268
     - 0.150 after the replica row
   * - SAE 50% (trip inverter, SAE_EN gate, SAE driver into 16 columns)
     - 1.568
     - 0.300 after the replica bitline, 0.444 after the wordline
   * - Q 50% (StrongARM, Q stage into 10 fF and the next stage)
     - 2.066
     - 0.498 after SAE

At 85 C the same path gives the wordline at 1.092 ns, SAE at 1.510 ns and
Q at 1.986 ns.

The plot shows that read on the extracted column.

.. image:: column_read_wave.png

4. Electrical characteristics
=============================

The tables below are written by scripts/datasheet_tables.py (``make
datasheet``) from the values of the clean-clone CI run of commit b60346a on
2026-12-26, which the first line of doc/datasheet_characteristics.rst names.
That run ended in SIGNOFF PASS for the column and the generator and in
SIGNOFF OPEN for the macro, whose power row fails. The access path, the
layout figures and the plots come from the same run.
Rows of the logic have no process corner, and their value stands in the
typical column: the bench runs the RTL, and the flow times the routed
sequencer at the kit's slow and fast Liberty corners.

.. include:: datasheet_characteristics.rst

The power row counts the VDD pin and IBIAS at its pin voltage, leaves the
charge of CLK and of the input pins to their drivers, and runs data with
which every written cell and every Q bit changes. It fails: the macro draws
378.0 uW at typical against the specification's 350 uW, and the row stands
in signoff/pending.

Every figure above comes from ngspice on the kit's PSP models, with the
critical column, the replica column and the generator from their
capacitance-only extraction and every other block from its hand-written
schematic with junction areas and estimated wire loads. signoff's own lines call every simulated figure
"on the schematic"; the view column says what each bench simulated. The
model row compares the behavioural bitline model with the extracted column.
The logic rows come from the sequencer's RTL in Icarus and from its routed
layout in OpenROAD.

The read margin and write margin rows under mismatch run 50 samples with
fixed seeds at each corner, the split at SAE 30 samples at each corner and
the sense offset 30 samples at slow. Each sample draws the mismatch of
every device in the bench, the generator's included, and in the split's
bench that of the replica row, the replica column, the trip inverter and
the SAE driver as well. On silicon the generator's offset is one value a die, which every
cell of that die shares, so the samples treat it as independent from cell
to cell where it is not.

5. Read assist and trim
=======================

The generator sets the underdrive U = VDD - VWL = (a0 + k da) V_REP for
code k, where V_REP is the drop of a diode-connected copy of the access
device at 10 uA with its source raised by the body effect. V_REP rises
in the cold and at the slow corner, so the underdrive grows there, while
the read margin is smallest at fast, 85 C, where the access device is
strongest (section 1). The rail moves by 15 to 35 mV a code at every corner and
is monotonic over all eight codes (rows trim_step_min and trim_step_max).
The plot shows VWL against the code at each corner.

.. image:: vwl_trim.png

The butterfly below is the read of the cell at fast, where the read margin
is smallest, with the wordline at the trimmed rail and at VDD.

.. image:: rsnm_butterfly.png

The read Vmin sweep lowers the supply from 1.32 V with the wordline at the
generator's rail and the bitlines high, each point starting from the last.

.. image:: vmin_sweep.png

The code is chosen by the behavioural margin model (model/margins.py) from
block simulations of the typical die: the code whose smallest of RSNM/90 mV
and WM/100 mV over -40 to 85 C and 1.08 to 1.32 V is largest. The model
takes the cell's devices from a square-law fit (benches/device_fit.sp) and
the rail of each code from the generator at each temperature and supply. It
picks code 3, with a worst ratio of 2.187, set by RSNM at 85 C and 1.32 V;
code 4 is limited by write margin at -40 C and 1.08 V (2.040). The
transistor benches give 2.182 for code 3 and agree on the choice, and the
model reads RSNM up to 27 mV and write margin up to 21 mV high against them.
doc/trim_record.rst gives the model's margins of all eight codes with its
run (model, extracted generator). benches/lib/trim.spice holds the code that
every bench reads.

SAE follows the replica bitline, whose cells draw the read current of the
rail that the code sets, so a code that lowers the read current delays SAE
with it. The project row sense_split_mismatch asks 95 mV of split at SAE
under mismatch at the five corners. doc/trim_access.rst, which runs the
bitline model over the eight codes at slow, was made on 2026-12-25 on the
earlier read whose SAE came from a clock edge, and its access times are
those of that read.

6. Standby and wake-up
======================

With PD high, the power switch cuts VDDP, the generator's bias switch opens
IBIAS, VWL is clamped to VSS, and the phase lines decay low, so the
precharge devices hold the bitlines at VDD and every wordline driver has
both rails at ground. The cells keep their data on VDD. Q is not valid in
standby. The standby row counts the current of VDD and IBIAS together over
256 bits at fast, 1.32 V, 85 C: 1.792 nA a bit against the specification's
2 nA.

After PD falls, RST_N must stay low for at least 20 ns. The wake-up count
then runs for 512 clock periods, and READY rises only after the rail has
settled within 5 mV of its idle level (project row
wakeup_ready_after_rail). Requests while READY is low are ignored. CI runs
the whole-macro wake-up at typical. doc/wakeup_corners.rst records it at
the other four corners, made by ``make wakeup-corners`` on 2026-12-25,
before the self-timed read, the routed sequencer and the present generator.

7. Layout
=========

The critical column (sixteen cells, precharge, sense amplifier, write
driver), the replica column and the generator are drawn by layout/column.py
and layout/wl_generator.py from the kit's PCells. Each is free of DRC errors
in the kit's deck, matches its schematic in LVS, and is extracted with
capacitance only. The table gives their size in the run named in section 4.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - area (um2)
     - devices
     - ports
     - extracted wiring
   * - column
     - 7.065 x 55.165
     - 390
     - 148
     - 25
     - 115.9 fF
   * - replica_column
     - 6.765 x 31.235
     - 211
     - 101
     - 5
     - 64.0 fF
   * - wl_generator
     - 139.8 x 82.6
     - 11,544
     - 108
     - 8
     - 752.5 fF

scripts/ihp_rules.py checks two of the kit's rules on the layouts in CI:
LU.b (every part of an N+ area outside NWell within 20 um of a substrate
tie) and the wide-metal spacing on Metal1 to Metal5 and TopMetal2.

.. image:: column_layout.png

.. image:: wl_generator_layout.png

8. Not characterised
====================

The following are not characterised and are not covered by any row.

* Setup and hold of CS, WE, A and D. The rules of section 3.2 are those that
  the benches run, not measured limits.
* The fifteen other columns, the decoder, the power switch and the
  sequencer's cells are not drawn, so their wiring is estimated.
* Noise. ngspice has no periodic noise analysis and its devices are silent
  in transient. The sense offset is a mismatch figure only.
* Wake-up at slow, fast, sf_cold and fs_hot runs outside CI only
  (doc/wakeup_corners.rst, made on an earlier design).
* Q is loaded with 10 fF in every bench.
* The bitline model is compared with the extracted column on one figure,
  the differential at SAE, and the margin model with the transistor benches
  at codes 2 to 4 on the typical die (doc/trim_record.rst).
