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
       (column_split).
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
