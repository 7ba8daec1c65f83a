.. ------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their coverage
.. ------------------------------------------------------------------------

=====================================
bomreadguard design review
=====================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by working concrete cases
through it (headroom, stability and start-up at the worst corner, the logic's
sequences, leakage and power budgets, and the CPU time of the longest run).
The table below lists each fault that a failing case showed, its severity,
the fix taken into the design, and the test or run that covers it now. A
finding whose covering part is not built yet is marked open, with its reason.
Findings R1 to R10 come from the first review of the plan, S1 from a second
reading of the plan and the specification, R11 to R17 from the review of the
first cut (its netlists, the macro_rw and column_read waveforms at slow and
-40 C, and decks of the review's own for RSNM, standby leakage and phase
margin), and T1 to T3 from a review of the sense timing change below, made
from the plan, the specification and the change alone before it was built.
R18 to R31 come from the review of the drawn and signed-off design, R32 to
R36 from the review of the plan's self-timed read and dense array (section
1.1), U1 to U5 from the review of the self-timed read's design before it
was built (section 1.2), and V1 onwards from the review of the read's early
wordline before it was adopted (section 1.3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - R1
     - A read of word 5 through a NAND predecoder, a row NOR with WLEN and
       one inverter on VWL inverts three times, so the fifteen unselected
       wordlines open, and all sixteen while WLEN is inactive.
     - blocks the design
     - The row NOR takes WLEN_N, and an inverter on VDDP and the driver
       inverter on VWL follow it, so only the selected row rises to VWL.
     - macro_rw reads all 16 words (function_typical). column_read prints the
       highest unselected wordline, held below 50 mV by the project's own row
       wl_unselected.
   * - R2
     - The static read model with the rail in the high node asks for a cell
       ratio of 8.8 at 1.2 V and 3,600 at 1.0 V, and has no solution at slow.
       The paper's analysis is for a resistor-load cell.
     - blocks the design
     - The model uses the 6T form: the pull-down's gate at VDD, the rail only
       in the access current, with the body effect at the low node, and the
       limit at the opposite trip point less 90 mV. The paper's pass level
       stays for the specification's test.
     - model/test_static_read.py: 0.630 V and 0.75 V, the paper's worked
       example (1.366 V, 0.616 V, 1.99), and the ratio falling as the rail
       falls.
   * - R3
     - At fast with PD high, 25 kit buffers leak 330 to 560 nA and the cells
       333 nA at ratio 1, against 512 nA for the macro.
     - loses a row (standby leakage)
     - Periphery and logic sit on VDDP behind a long-channel PMOS header.
       Array, precharge and generator stay on VDD. The budget is kept by
       device, and the cell ratio is settled together with it.
     - macro_leakage, with the gate-level sequencer in the netlist
       (standby_leakage).
   * - R4
     - At typical and 100 MHz, 25 flip-flops clocked at 800 MHz cost 0.5 to
       0.7 mW, which a transistor-only power figure would not see.
     - loses a row (power)
     - A four-flop Johnson counter that holds at idle, WE in a latch open
       at idle, the wake-up count behind a plain AND that stops once READY
       rises, A and D in transistor latches, and the logic counted as kit
       cells.
     - macro_power, with the gate-level sequencer in the netlist (power).
   * - R5
     - A code balanced at typical leaves the access device 0.13 V of overdrive
       at sf, 1.08 V, -40 C, instead of 0.32 V, so write margin there falls by
       about 0.19 V.
     - loses a row (write margin)
     - The code is chosen on the typical die by the worst margin predicted
       over temperature and supply, and the pull-up is sized for write margin
       at sf, 1.08 V, -40 C.
     - cell_wm at sf_cold (write_margin), and doc/trim_record.rst, the
       margin model's prediction of both margins for all eight codes over
       temperature and supply, with the transistor benches' figures for
       codes 2 to 4 beside it.
   * - R6
     - ngspice cuts its step tenfold at every breakpoint, near 350 timepoints
       a macro cycle, so the full pattern alone costs 30 to 50 minutes and CI
       nears 120 minutes on two cores.
     - blocks CI on two cores
     - Whole-macro decks set a maximum step of 50 ps and save only what they
       measure, budgets are counted in timepoints, no planted fault is aimed
       at a whole-macro row, and the time limit of macro_rw follows its
       measured time.
     - The README states each whole-macro bench's CPU time and timepoints,
       and the wall time of CI.
   * - R7
     - The access bench at slow had no logic clock-to-output (0.27 to 0.39 ns)
       and one sense amplifier on SAE, so 2.95 ns read near 3.3 ns in silicon
       and the stretch row passed falsely.
     - costs margin
     - column_read runs the gate-level sequencer and carries the phase loads
       of the other 15 columns.
     - column_read (read_access and read_access_stretch).
   * - R8
     - With PD high the bench's 10 uA still flows into IBIAS (39 nA a bit),
       which a VDD-only figure misses, or the opened pin charges to the
       source's compliance.
     - hides a lost row (standby leakage)
     - A series switch opens IBIAS in standby, the bench source is a PMOS
       mirror on its own supply, and the figure counts VDD and IBIAS.
     - macro_leakage (standby_leakage), and wlgen_startup, which starts from
       the standby state by transient.
   * - R9
     - PD rising during an access drops VWL before SAE, power-up with PD low
       never starts the wake-up count, and requests during the count are
       lost without notice.
     - loses function at mode changes
     - PD changes only between cycles (datasheet rule), RST_N is held low
       during standby and the rail ramp, READY rises after the wake-up count,
       and requests are ignored while READY is low.
     - macro_wakeup at typical, with the product's count of 512 in the RTL
       sequencer: PD falls, reset, a write requested during the count that
       must be ignored, READY, then a read of the stored word, a write and a
       read (project rows wakeup_function and wakeup_ready_after_rail), and
       ``make wakeup-corners`` at the other four corners
       (doc/wakeup_corners.rst, run E: both rows met at all four, READY
       at least 162.8 ns after the rail), and sequencer_sim, the
       sequencer's self-checking Icarus bench, which requests reads and
       writes at every step of the count and after it, and PD and RST_N
       between cycles, and counts unknown outputs after reset (rows
       logic_bench_failures, logic_bench_cycles and logic_reset_unknowns).
   * - R10
     - With PD high nothing can be written, so the leakage bench's cell states
       come from an operating point and may sit metastable, drawing
       microamps.
     - spurious loss of a row (standby leakage)
     - One storage node of each cell is set by .ic without uic, the one place
       where a state comes from the operating point.
     - macro_leakage prints how many cells end in their set state.
   * - S1
     - In standby the bitlines sit at VDD while VDDP collapses. Write-driver
       restore PMOS on VDDP, with drains on the bitlines, forward-bias their
       drain junctions and hold VDDP a diode drop below VDD, so the switched
       logic leaks past the open header. A and D pins held high would feed
       the same path through input transmission gates, from the user's
       drivers, which the row does not count.
     - loses a row (standby leakage)
     - The restore PMOS have their sources and n-wells on VDD, and the A and
       D pins reach only transistor gates (clocked-inverter latch inputs).
     - macro_leakage holds A and D high and adds their pin current to the
       figure (standby_leakage), and the project row standby_pin_current
       holds that pin current alone to 20 nA at fast.
   * - R11
     - Slow, -40 C: the bitlines split by 816 mV before SAE, which came about
       0.9 ns after a 51 mV split 0.1 ns after the wordline, while access had
       8 % of margin before extraction.
     - costs margin
     - SAE is set by a flop clocked once a cycle at the falling CLK edge in
       step 1, and the read wordline closes as that flop sets.
     - column_read on the extracted column at slow, -40 and 85 C
       (read_access), and the project rows sense_split_mismatch and
       sense_after_wordline.
   * - R12
     - A falling-edge SAE flop or latch on the 800 MHz clock costs 25 to 30 uW
       at 100 MHz back to back, where 12 uW are left under 350 uW.
     - loses a row (power)
     - The sense flop's clock is one kit NOR3 of CLK, the inverted counter bit
       s2 (Q_N of its own flop) and s1, high only in the low half of step 1.
       The SAE buffer went from buf_8 to buf_4. The sense path and the
       extracted column still took the figure to 353.9 uW, so the counter's
       clock gate was removed (note 3.10 of doc/design_notes.rst): the
       counter holds at idle through s3's input, which costs about 47 uW
       more at idle with CLK running.
     - macro_power with the gate-level sequencer (power).
   * - R13
     - trim_select_swapped patched only the generator's schematic, so with
       the generator's layout keyed, wlgen_trim would simulate the unchanged
       layout and the fault would no longer be caught.
     - blocks the landing
     - The patch crosses the TRIM1 gates in the schematic and in
       layout/wl_generator.py alike, and the fault rebuilds the layout, so LVS
       still matches and the trim step moves.
     - The faults check of signoff/bomreadguard.toml with both layouts keyed.
   * - R14
     - The wake-up run at every corner, model_bitline with column_read's
       stimulus and mismatch at five corners would take CI to about 260
       CPU-minutes, over two hours on a 2-core machine.
     - blocks CI on two cores
     - The 512-count wake-up stays at typical in CI, with a 200 ps maximum
       step through its idle wait, and `make wakeup-corners` records the
       other corners. column_read relaxes reltol to 1e-3, and the
       whole-macro decks and column_read use the KLU solver (note 4.10 of
       doc/design_notes.rst), which cut their CPU time by 30 to 55%
       (the paired runs of that note, and macro_rw from 35.0 to 24.6
       minutes between two clean-clone CI runs).
     - The README's CPU table and CI's wall time, doc/wakeup_corners.rst.
       model_bitline simulates one read of the extracted slice (column_split's
       deck) and its block runs, about 10 CPU seconds a corner.
   * - R15
     - Slow, code 3: a cell 3 sigma weak in threshold carries about half the
       read current, under 50 mV of split 0.15 ns after the wordline against
       75 mV of six offset sigmas, and no bench read a cell under mismatch.
     - costs margin
     - SAE is placed by the spread of the split from all mismatch (cell,
       sense amplifier, precharge, generator) in one read.
     - column_split with 50 fixed-seed samples at slow (project row
       sense_split_mismatch, mean minus three sigma at least 80 mV).
   * - R16
     - With the distribution python3 (3.13, which refuses pip installs) first
       on PATH, .ci/run stopped at its first install.
     - blocks CI on a fresh machine
     - .ci/run installs python3-venv where it is missing and makes a virtual
       environment under build/, which the Makefile and the benches use.
     - .ci/run on a clean clone with an empty HOME, with either Python first
       on PATH.
   * - R17
     - After idle, back-to-back accesses sagged VWL by up to 15.9 mV over ten
       cycles in macro_rw, and the timed read came early in that sag.
     - costs margin
     - column_read reads once from an idle rail, runs ten back-to-back
       accesses and times its two measured reads after them. It prints the
       split's ratio to the idle read and the rail's lowest point.
     - column_read (read_access, project row split_sag_ratio).
   * - T1
     - The sense flop launches SAE and the read's WLEN_N from the falling
       edge, so an output delay taken from the rising edge leaves them 0.625
       ns. At the slow Liberty corner with a 5 % derate that is -0.08 to
       -0.10 ns for WLEN_N with no output delay at all.
     - loses a row (logic slack)
     - The sequencer's flow constrains both outputs from the falling edge that
       launches them, with the reason written beside the exception, because
       their relation to the wordline is held in SPICE.
     - sequencer_flow (flow/sequencer.sdc), which times SAE and WLEN_N from
       the falling CLK edge and judges the routed sequencer at the slow and
       fast Liberty corners with a 5 % derate (logic_slack).
   * - T2
     - SAE and the sense clock depend on how long CLK is high. A 45/55 clock
       puts SAE 62 ps earlier, cutting the split at slow by about 29 %, and no
       rule limited it.
     - costs margin
     - The datasheet limits the CLK high time to 0.60 to 0.65 ns. column_read
       runs at 0.65 ns, where SAE is latest, and must show a wordline-to-SAE
       time 0.05 ns longer than the single-read bench uses.
     - Project rows sense_after_wordline (column_read) and sense_split_gap
       (column_split), retired with the clock-edge SAE (R20, R33): SAE now
       comes from the replica bitline and no longer depends on the CLK high
       time.
   * - T3
     - The single-read bench starts from an idle rail, but the timed read sits
       at the bottom of the sag. A half-cell DC run gave 7 to 9 % less read
       current there, enough to take 80 mV of mean minus three sigma under
       75 mV.
     - costs margin
     - The split limit is 75 mV divided by the lowest split ratio that
       column_read may show (0.94), so 80 mV.
     - Project rows split_sag_ratio (column_read) and sense_split_mismatch
       (column_split).

1.1 The drawn design and the plan of the self-timed read
--------------------------------------------------------

The design that met every row of the specification (commit c43c2ec and its
successors) was reviewed on its netlists, read waveforms at slow, layouts
and extractions, model, sequencer bench and flow, and datasheet (R18 to
R31). The plan's self-timed read and dense array were then reviewed from
the plan, the specification and those findings (R32 to R36). The table
gives each failing case, the fix now in the design, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - R18
     - The benches loaded the read row with 7.5 fF for the other fifteen
       columns (a 2.5 um pitch) and read row 15, the lightest, while the
       drawn column is 7.065 um wide and gives each interior row 2.81 fF of
       wiring a column. With the drawn loads, the clock-edge SAE left
       55.3 mV of split under mismatch at slow against 80 mV (note 5.5 of
       doc/design_notes.rst).
     - loses a row (sense_split_mismatch)
     - The benches that stand in for the other columns take the wordline,
       phase-line and bitline wiring of the drawn column from
       benches/lib/array_loads.spice, and the timed read is on row 14, an
       interior row with the most wiring. The phase lines carry the route
       across sixteen columns at the drawn pitch.
     - tests/test_array_loads.py compares every typed load with the
       current extractions (10 %) and checks the read row; column_read and
       column_split read row 14.
   * - R19
     - The benches simulated the Yosys netlist of the sequencer while the
       flow built a clock tree of ten buf_2 that no bench ran, about 164 uW
       at 800 MHz.
     - loses a row (power)
     - The flow builds a tree only on a clock net with more than eight
       loads (flow/pre_cts.tcl), and the routed netlist of each variant,
       with its SPEF wire capacitance, is the gate-level view that every
       bench simulates (make build).
     - tests/test_routed_cells.py compares the routed cell lists with the
       simulated ones; macro_power, macro_leakage and column_read run them.
   * - R20
     - A clock-edge SAE follows the wordline's rise and the cell's current
       with nothing to track them.
     - costs margin at every corner
     - SAE comes from a replica bitline: sixteen cells of the drawn geometry
       on a replica row driven like a read row, a trip inverter and an SAE
       driver (cells/replica_column.spice, cells/sense_timer.spice). The
       read row closes as SAE rises, and SAE_EN from the sequencer ends a
       read whose replica never trips at the step 3 edge.
     - sense_split_mismatch at every corner on the single-read bench with
       the whole replica path; replica_skew.
   * - R21
     - SAE rose in 0.594 ns from a buf_4, and the NAND latch and Q driver
       took 0.428 ns, so access was 3.556 ns against the 3.0 ns stretch.
     - misses the stretch row
     - A fingered SAE driver, Q driven from the StrongARM's outputs with the
       latch as keeper, and a read's wordline opening at the launching edge
       (section 1.3).
     - read_access_stretch on the extracted column at slow, -40 and 85 C.
   * - R22
     - The 12.5 mV offset sigma behind the split rows came from a bench that
       no configuration ran.
     - an unheld figure under a row
     - benches/blocks/sense_offset.sp runs with the macro's SAE edge from
       the sense timer.
     - Project rows sense_offset_sigma (slow, 30 samples) and
       sense_offset_nominal (every corner).
   * - R23
     - scripts/ihp_rules.py passed an N+ area if any part of it lay within
       20 um of a tie.
     - a check weaker than the kit's rule
     - The script flags the part of each N+ area beyond 20 um of every tie,
       and its test case is reversed.
     - tests/test_ihp_rules.py; scripts/ihp_rules.py on every layout in CI.
   * - R24
     - The generator's input pair was drawn A B B A with its dummies on
       separate islands.
     - a hidden offset on the rail
     - Not fixed in this step. The generator is redrawn with the dense
       array and the whole macro (plan, section 11), with D A B B A D on one
       diffusion.
     - Listed in signoff/pending.
   * - R25
     - The replica access device in the generator is an isolated island,
       unlike the cells' access devices.
     - a hidden tracking error
     - Not fixed in this step, for the same reason as R24; the replica is
       to be built from cell geometry.
     - Listed in signoff/pending.
   * - R26
     - The generator is 1.9 times the area of the sixteen columns, with
       MIM plates over empty ground.
     - defeats the technique's purpose
     - In part: 1,044 um2 of NMOS reservoir now sits beneath the plates
       (note 2.11) without growing the block. The shrink toward 4,000 to
       5,000 um2 comes with the dense array.
     - The README's area; listed in signoff/pending.
   * - R27
     - The drawn cell is 7.10 um2 against 3.01 um2 for the kit's cell.
     - costs area and wordline load
     - Not fixed in this step: the dense column of the plan's section 11.
     - Listed in signoff/pending.
   * - R28
     - The datasheet said the underdrive grows in the cold, where read
       disturb is worst, while read margin is smallest at fast, 85 C.
     - a false statement in the datasheet
     - The datasheet and README state both facts.
     - doc/datasheet.rst, sections 1 and 5, against cell_rsnm.
   * - R29
     - No row read the trim choice, so a changed cell or generator could
       leave the set code stale.
     - an unheld figure
     - The margin model's operating points alone run in CI
       (trim_choice.py --model-only, bench trim_model).
     - Project row trim_code_held.
   * - R30
     - The sequencer bench never raised PD while RST_N was high.
     - an untested path
     - The bench raises PD with RST_N high at the end of a cycle and
       between cycles, with requests during PD and after it.
     - sequencer_sim; tests/test_sequencer_sim.py takes PD out of the reset
       term and sees the bench fail.
   * - R31
     - The README said later commits changed only the documents, and that
       every bench with the generator ran its extraction, while column_rw
       ran the schematic generator.
     - misleads a reader
     - The README says what each run simulated.
     - README against the runs it names.
   * - R32
     - A replica row driven from WLEN_N directly would lead the read row by
       about 0.2 ns at slow, and trip with the read row barely open.
     - blocks the design
     - The replica row has a copy of one row's decode path from the same
       WLEN_N line, with the read flag on its NOR, and carries the heaviest
       row's wiring.
     - Project row replica_skew at every corner.
   * - R33
     - The rows sense_after_wordline and sense_split_gap hold a clock-edge
       SAE, which the self-timed SAE misses by design, and a single-read
       bench with SAE from a source would hold no replica path.
     - blocks the landing
     - Both rows are retired: SAE is no longer placed by a clock edge, so a
       wordline-to-SAE time has no bound to hold, and the split at SAE under
       mismatch at every corner holds the read instead. The single-read
       bench runs the periphery as built with the replica column, and every
       device's mismatch is drawn in each sample.
     - sense_split_mismatch at every corner, replica_skew.
   * - R34
     - CI's CPU time with the mismatch run at five corners, the offset row
       and an extracted macro bench came to 140 to 161 CPU-minutes.
     - blocks CI on two cores
     - The single-read bench runs 30 samples a corner, the offset row 30 at
       slow, and the README gives a measured CPU table.
     - The README's CPU table and .ci/run's user time.
   * - R35
     - Power would reach 353 to 355 uW with the replica row opening in
       writes and several replica devices in the generator, and VWL's droop
       doubles with two rows a read.
     - loses a row (power)
     - The replica row is closed in writes by its read flag, the sense
       amplifier and the timer are sized for power (note 7.4), and the rail's
       reservoir grew for two rows a read (note 2.11).
     - power; the rail's droop in the waveform review of macro_rw.
   * - R36
     - With self-timing, the split's trip term does not depend on the cell's
       current, so access_width_slip might move the model's figure under
       15 %.
     - could lose a planted fault
     - The model takes the replica bitline's discharge by its own cell, so
       a wider access device drawn in both columns moves the extracted split
       away from the model (19.1 % at fast to 24.1 % at sf_cold in a patched
       copy of the project).
     - The faults check (access_width_slip fails model_agreement).
   * - R37
     - macro_power's data never turned Q or flipped a written cell; with
       both it reads 378.0 uW, not 345.7 uW.
     - loses a row (power)
     - The deck turns every cell and Q bit; three attempts failed (note
       7.7), so the row is pending.
     - power
   * - R38
     - README, datasheet and characteristics quoted the CI run of c43c2ec,
       72 commits before the shipped circuit.
     - misleads a user
     - Figures are taken again from the closing clean-clone CI run, which
       each document names.
     - the documents' run lines

1.2 Self-timed read before it was built
---------------------------------------

The self-timed read (replica row and replica column, sense timer, Q taken from
the StrongARM's outputs, wider wordline drivers and a larger rail reservoir)
was reviewed before it was built, from its design, the specification and the
plan. Its cases were worked at the five corners by hand and with decks of the
review's own, all on schematics with the kit's PSP models. These were the
design's prototype read of row 14 with the replica path and the loads of the
other fifteen columns, the project's VDDP droop and sense offset stimuli with
the new circuits in them, and the generator with two rows on its rail.
macro_power and macro_leakage were run on commit 92da89d (extracted column,
schematic periphery, routed sequencer).

The sequences of a read, a write, back-to-back cycles, PD and reset hold as
designed. sae_en is high in the counter states 1000, 1100, 1110 and 1111 of a
read, WLEN_N is low in 1100 and 1110, and the write flag moves only at idle,
where sae_en is low. A replica that never trips left SAE below 0.3 mV and Q unchanged at
slow and at fast, and the wordline closed at the step 3 edge. A cell 3 sigma
weak in its access threshold (59 mV) still gave 214 mV of split at SAE at
slow, 216 mV at sf_cold, at least 250 mV at the other corners and at slow,
85 C, and 208 mV at slow with the replica 3 sigma of its mean fast, against
75 mV. Standby leakage reads 1.713 nA a bit at fast, and the sixteen replica
cells add about 16 nA (0.06 nA a bit) by the plan's device figures. The table
below lists the faults that a case did show.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - U1
     - At fast, the project's VDDP droop stimulus (sixteen amplifiers, every
       Q toggling) with the new Q stage, and the sense timer driving SAE from
       a falling replica bitline, droops VDDP by 69.9 mV against 50 mV. The
       present circuit reads 44.7 mV in the same deck, the Q stage alone
       57.1 mV and the sharper SAE edge alone 50.7 mV.
     - loses a row (VDDP droop)
     - The VDDP decoupling grows with the burst. With 1.5 times the present
       1,120 um2 of NMOS gate the droop read 50.5 mV, and with twice that
       39.4 mV. A Q stage of half the width still read 57.5 mV and added
       26 ps from SAE to Q, so it is no fix alone.
     - power_switch_droop with the amplifier as built and the sense timer
       driving SAE (project row vddp_droop at fast).
   * - U2
     - Typical, 100 MHz, alternating reads and writes. macro_power on commit
       92da89d reads 328.7 uW, not the 315.9 uW that the design's budget
       starts from, and that routed sequencer already has no clock tree on
       CLK, so no saving is left there. Each read adds 0.54 to 0.55 pJ in the
       sense timer and the sixteen new Q stages against the buf_4 and the
       present amplifiers (26.9 to 27.5 uW at 50 million reads a second), and
       0.086 pJ from VDD through the rail for the replica row (4.3 uW). With
       the replica bitline's 1.5 uW the figure comes to about 361 uW against
       350 uW, and the sense flop and NOR3 that go save only a few uW.
     - loses a row (power)
     - The SAE driver and the Q stage are sized for power first, because the
       stretch row gates nothing while power is binding. An earlier SAE, paid
       for by the split's spare (U5), can win back the time that a slower
       edge loses. The budget starts from a macro_power run of the current
       design.
     - macro_power at typical with the built design (power).
   * - U3
     - With two rows a read (read row and replica row, each sixteen cells,
       the drawn wiring and an 8 um driver), VWL droops 20.7 mV at typical
       and 26.2 mV at fast against 10 mV (schematic generator). Holding
       10 mV at typical takes about 620 um2 of NMOS gate under the plates
       (600 um2 read 10.2 mV), and with it the loop's phase margin at fast
       falls from 64.8 to 54.1 degrees over the eight codes.
     - loses a row (generator phase margin)
     - The Miller capacitor grows with the reservoir. With 1,008 um2 in place
       of 672 um2 and 600 um2 of NMOS gate the margin read 61.4 degrees at
       fast. Start-up and the trim steps must then be shown again at every
       corner on the extraction.
     - wlgen_loop, wlgen_startup and the droop bench with the replica row and
       the 8 um drivers in wlgen_load (generator phase margin and start-up),
       and the rail's droop in macro_rw.
   * - U4
     - The Q stage loads left with a 2.4 um PMOS and right with a 1.8 um and
       0.6 um inverter. With ideal bitlines behind 1 kOhm and 20 fF, a 100 ps
       SAE edge and no mismatch, the amplifier decides at -10 to -14 mV at
       slow, -15 to -19 mV at sf_cold, -28 to -31 mV at typical, -30 to
       -31 mV at fs_hot and -54 to -56 mV at fast (both prior states), where
       the present amplifier decides within 1 mV. A row on the offset sigma
       cannot see this.
     - costs margin (hidden offset)
     - Left and right carry the same devices in the same bias. Dummies that
       mirror each side's Q stage load onto the other brought the threshold
       to -6 to -8 mV at fast. The split row holds the nominal offset plus
       six offset sigmas.
     - The nominal offset of benches/blocks/sense_offset.sp with the macro's
       SAE edge at every corner, beside the offset sigma row, and the split
       row.
   * - U5
     - Slow, -40 C. The design's 2.84 ns rests on 0.938 ns from the step 1
       edge to the wordline, measured before the drawn loads. column_read on
       the drawn loads (the run of note 5.5 of doc/design_notes.rst) puts the
       wordline 1.004 ns after that edge, and the INV and NAND2 with the 8 um
       driver were 10 ps slower than buf_2 with the 5 um driver in the
       prototype deck, not faster. With its 418 ps from wordline to SAE and
       273 ps from SAE to Q, Q comes at 2.955 ns (2.897 ns at 85 C). The
       drawn column's wiring slowed the StrongARM's decision by 34 ps against
       the schematic column in the same deck, which puts Q near 2.99 ns
       before column_read's looser reltol.
     - costs margin (stretch row)
     - SAE moves earlier on the split's spare. A cell 3 sigma weak still
       gives 208 mV at slow with the replica fast, against 75 mV plus the
       offset of U4, so a trip inverter with a higher threshold or a shorter
       chain can fire about 0.1 ns sooner.
     - column_read with the built design at slow, -40 and 85 C
       (read_access_stretch), and the split row at every corner.

Three risks were seen that no case showed as a failure. If the replica row
lies at the edge of the array, its wiring is that of rows 0 and 15 (1.53 fF a
column), and the replica then leads the heaviest row by 22.9 ps at slow and
8.2 ps at fast, which cut the split at slow from 294 to 257 mV. A replica that
trips just as the rows close at the step 3 edge leaves the replica bitline near
the trip point for a step, so SAE may rise slowly instead of not at all. No
case of this was run. The single read with the replica path took about 8 CPU
seconds at slow, so 50 samples at five corners come to about 33 CPU-minutes,
the top of the plan's estimate.

1.3 Early read wordline before it was adopted
---------------------------------------------

The change that opens a read's wordline as s3 rises at the launching edge
(WLEN = ~s0 & ((s3 & ~write) | (s2 & write)) and SAE_EN = ~write & ~s0,
which is high at idle and in steps 0 to 2 of a read) was reviewed before it
was adopted, from the change, the specification and the plan. Its cases were
worked at the five corners by hand and with decks of the review's own built
on column_read's netlist of commit 629c502 (extracted column and replica
column, routed sequencer with its wire capacitance, schematic periphery).
One stimulus of eight cycles ran every order of back-to-back reads and
writes and a change of row between two reads. Others cut the replica row
from its cells, read at the first edge after READY, and cut two reads with
RST_N in step 3 and in step 5. macro_power ran at typical on commit be57bb3,
once as built and once with the sequencer's previous wordline and sense
window gates in a copy of its netlist.

These cases hold. At every corner precharge lets go before the read row
opens, the replica row leads the read row by 1 to 4 ps, the unselected rows
stay below 10 mV, neither WLEN nor any row moves at a write's launching edge,
WLEN_N stays above 1.0 V as SAE falls at the step 3 edge, and every read
returns its data. Q comes 1.93 ns after the launching edge at slow, -40 C,
1.14 ns at typical, 0.80 ns at fast, 1.50 ns at sf_cold and 1.48 ns at
fs_hot. The wordline reaches 50 % 1.11 ns after the edge at slow, and
column_read on commit 852b833 reads 2.046 ns where about 1.8 ns was
expected, against 4.5 ns and the 3.0 ns stretch row. The cases below were
run at slow. A replica cut from its row left SAE low and Q unchanged, and
the row closed at the step 3 edge. The read at the first edge after READY
returned its data. Because SAE_EN is now high in reset, RST_N falling in
step 3 of a read fires SAE again 1.47 ns later, while the bitlines still
hold 400 mV of split, and Q kept the read's data in both polarities. With
RST_N falling in step 5, SAE stayed low. The table below lists the faults
that a case did show.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - V1
     - Typical, 100 MHz, alternating reads and writes. macro_power reads
       345.1 uW with the change and 340.6 uW in the same netlist with the
       wordline NOR2 on s2 and the sense window's NOR2B on s3 put back, so
       the change spends 4.5 uW of the 9.4 uW left under 350 uW. A deck of
       the sequencer with its periphery loads puts 3.2 uW of it in the logic
       (142.6 to 145.8 uW). Of that, 2.6 uW goes to the wordline gate (the
       nor3_2, write_hold and the flop with Q_N moved to s3) and 0.5 uW to
       SAE_EN, which also pulses high for 264 to 610 ps at every step 7 edge
       from a read into a write.
     - costs margin (power)
     - Not taken. The sense amplifier and the timer were sized for power
       after this review, and macro_power read 340.1 uW with the change
       (note 7.4 of doc/design_notes.rst), so the wordline gate keeps its
       drive for the read's opening edge.
     - macro_power at typical (power), compared with its figure before the
       change.
   * - V2
     - Sections 3.1 and 3.3 of doc/datasheet.rst put a read's WLEN_N low in
       step 1 and SAE low in step 4, and time the wordline from the step 1
       edge (2.188 ns). With the change a read's WLEN_N falls in step 0,
       0.674 ns after the launching edge at slow and 0.303 ns at fast. SAE
       rises 1.54 ns after it at slow (step 1) and 0.64 ns at fast (step 0),
       and falls after the step 3 edge (4.55 ns at slow).
     - a false statement in the datasheet
     - The cycle table, the timing rules and the read path are rewritten
       from column_read's printed path (doc/datasheet.rst, section 3).
     - The datasheet against column_read at slow.
   * - V3
     - column_read as generated before commit 4f8b0dc looked for the read's
       wordline from the step 1 edge and for SAE from 1.5 ns. At slow,
       -40 C the wordline crossed 50 % at 1.111 ns in the deck's own
       waveform, and the deck printed 1.248 ns and a wordline-to-SAE time of
       0.306 ns against 0.44 ns. At 85 C SAE rose before 1.5 ns, the idle
       read's split was taken late (381.1 mV), and split_sag_ratio read
       0.8965 against the 0.94 of the project row.
     - a false miss of a row (split_sag_ratio)
     - column_read searches from the launching edge (commit 4f8b0dc).
     - column_read at slow on commit 852b833 (wordline 1.140 ns, SAE
       1.582 ns, 0.442 ns between them, split_sag_ratio 0.953 at -40 C and
       0.950 at 85 C).

Three risks were seen that no case showed as a failure (the first is now
closed: SAE_EN falls at the step 4 edge, 1.41 ns after WLEN at ss_cold in
the gate-level view). At the step 3 edge
WLEN and SAE_EN fall from the same s0 edge, and at 30 % of VDD the row
gate's NAND2 sees WLEN low only 31 to 33 ps before sae_n rises at fast (45
to 85 ps at the other corners). Were sae_n first, WLEN_N would pulse low and
reopen the read row and the replica row after the read. At fast, PRE_N
reaches VDD - 0.3 V only 41 to 45 ps before the read row reaches 0.1 V (70
to 191 ps at the other corners). After a write, the write latch reopens at
the step 7 edge, and at slow, -40 C SAE_EN rises only 0.14 ns before the
read's launching edge, 0.82 ns ahead of WLEN_N. The flow's data check
holds SAE_EN ahead of s3's Q_N only at the slow Liberty corner, which is at
125 C, and only transistor benches hold the other two orders. The gate-level
column_read runs at slow alone, and the function benches' RTL view switches
every phase 350 ps after its edge. Each review deck took 3.5 to 4
CPU-minutes on one thread.

2. Plan text that differs from the design
=========================================

The building of the model, the sequencer's bench and its flow found places
where the plan's text no longer describes the design. The plan is not a
project file, so the differences are listed here.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - plan text
     - design
   * - CS and WE are registered behind a clock gate (blocks).
     - CS is held in the Johnson counter itself, and WE passes a latch that
       is open at idle (rtl/sequencer.sv, note 3.10 of doc/design_notes.rst).
   * - The behavioural model is model/behaviour.py (benches and models).
     - The bitline model is model/bitline.py, and the margin model that
       makes the trim choice is model/margins.py.
