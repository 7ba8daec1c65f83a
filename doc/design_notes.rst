.. ------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------

============================
bomreadguard design notes
============================

Each note records one failure met while the macro was built, with its
cause and the fix taken. Figures are from the schematic with the kit's
models.

1. Cell and column
==================

1.1 Symmetric cell left metastable
   The cell settled between its states in the read Vmin DC sweep, and a
   ``.nodeset`` given as ``{vdd}`` was ignored. The write margin and Vmin
   sweeps now write the cell within the same sweep before they measure it.

1.2 False butterfly lobes
   The rotated-axes sweep has stretches beyond the rails where the two
   curves still part, which reported 230 mV of RSNM at fast against a true
   110 mV. The lobes are now bounded by the outer crossings of the gap, and
   the bench stops with an error unless it finds exactly three.

1.3 Sense latch memory
   The NAND latch loaded one StrongARM output through a channel that
   depended on Q, which gave 70 mV of memory towards the last Q. The
   left and right NMOS were moved to the foot of each stack, which left
   about 1 mV.

1.4 Slow sense amplifier at slow
   At slow the StrongARM stalled near its trip point (350 to 450 ps, offset
   sigma 25 to 34 mV). A wider input pair (4/0.13 um), long cross-coupled
   devices (2/0.26 um) and wider reset PMOS brought it to 218 ps and 12 mV.

1.5 Kickback in the sense benches
   Kickback had not decayed between decisions, so the split was 36 mV and
   not the 50 mV applied. SAE now stays low for ten time constants, and the
   offset bench uses the real precharge cell with injected steps.

1.6 Convergence at the end of the Vmin sweep
   The reverse supply sweep lost convergence at 0.375 V, which voided the
   run. The sweep now ends at 0.40 V, below every Vmin found.

2. Generator
============

2.1 Mirror ratio
   A 40/1 um diode sat at 0.23 V of VGS, and the wide mirror outputs ran up
   to 75 % high because these NMOS have low output resistance even at 2 um.
   The mirror uses 1/1 um unit fingers, with the finger count of each output
   set for its drain voltage.

2.2 Input pair out of headroom at code 0
   An 8/0.5 um input pair left 8 mV across one device at code 0, so the rail
   sat 41 mV low and the smallest step was 9 mV. A 2/0.13 um pair holds a
   higher VGS, and a 40/0.5 um output PMOS in weak inversion needs less gate
   drive.

2.3 Wide single fingers
   sg13_lv_pmos gives wrong currents for one finger above about 10 um. Wide
   devices use ``ng`` with 5 um fingers.

2.4 Long NMOS leak more
   Long sg13_lv NMOS leak more than short ones at fast (about 10 nA/um), so
   long channels alone did not hold the standby budget. PMOS headers now cut
   the replica and the ladder from VDD in standby, so vrep falls to ground.

2.5 Start-up slew of the Miller capacitor
   A Miller capacitor held across the full supply in standby needed about
   0.7 us of tail current to discharge. It is lifted off the rail and
   precharged to VDD in standby, so it wakes with little charge to move.

2.6 Bias switch at 0.9 V
   The minimum IBIAS switch dropped 0.39 V at 0.9 V, ss, -40 C, and the bias
   fell to 7.1 uA. A larger switch gives 8.7 uA and costs about 4 nA of
   standby current.

2.7 Static current at fast
   The generator drew 26.5 uA at fast against 25 uA. The replica sink was
   trimmed to 9 units and the output sink to 7, giving 23.8 uA.

2.8 Reservoir droop at fast
   3 pF drooped 11.8 mV at fast, where the rail is highest and the driver
   adds its own charge to the row. The reservoir is 2,880 um2 (3.9 pF at the
   low-capacitance corner), and the Miller capacitor grew to 484 um2 to keep
   66 degrees of phase margin.

2.9 Rail sag when accesses start
   The waveform review of macro_rw first judged the rail at the end of
   every cycle and failed: when back-to-back accesses start after an idle
   period, VWL sags by up to 15.9 mV over the first ten cycles, because the
   buffer's 2.6 MHz loop takes about 100 ns to supply the average load that
   the reservoir carries until then. The droop of one access stays at
   8.5 mV, and the rail is back within 1 mV from the fifteenth cycle on. The
   review now judges the droop within each cycle against the plan's 10 mV
   and the rail at the end of the run, and prints the sag. The extra
   underdrive costs at most 16 mV of write margin, against 76 mV of room at
   slow. A larger reservoir or a faster loop would remove it.

2.10 Rail droop with the drawn column
   With the extracted column, the waveform review of macro_rw read a droop
   of 12.1 mV within a cycle at typical against the plan's 10 mV, and a sag
   of 24.4 mV. The drawn column is 7.07 um wide where the schematic's wire
   loads assumed 2.5 um, so each row carries 1.5 to 2.0 fF of wiring in
   every column against 0.5 fF. The reservoir grew from five to eight
   24 um units (4,608 um2) and the Miller capacitor from 22 by 22 to 24 by
   28 um to keep the phase margin. A copy of wlgen_droop with the drawn
   row's wiring then read 7.8 mV at typical and 9.8 mV at fast, against
   12.2 and 15.4 mV before, and the review of macro_rw read 9.8 mV. The
   phase margin is 64.9 degrees at fast, and the rail settles in 493 ns at
   slow against 376 ns.

2.11 Two rows a read
   With the replica row opening beside the read row, wlgen_droop read
   20.5 mV at typical and 25.9 mV at fast against the plan's 10 mV. 1,044 um2
   of thin-oxide NMOS gate on VWL beneath the middle plates, a Miller
   capacitor of 1,205 um2 in the slot of one MIM unit and a nulling switch
   of 0.3 um in place of 1 um bring it to 7.7 and 8.8 mV on the extracted
   generator, with at least 64.5 degrees of phase margin over the five
   corners and 861 ns of start-up at slow. The Miller capacitor grown alone
   to 1,406 um2 had left 926 ns, because the last 0.2 V of the wake-up slews
   at the 1 uA tail current into it. The kit's DRC deck has no rule that
   ties cap_cmim to the layers beneath Metal5, and the block kept its size.
   The NMOS gate leaks 2.1 uA at fast, so the generator now draws 26.6 uA
   there against the plan's 25 uA; it costs nothing in standby, where VWL is
   clamped to VSS.

3. Decoder, logic and power switch
==================================

3.1 Decoupling device wired wrong
   The VDDP decoupling NMOS had drain and gate swapped, so it gave about
   8 fF instead of picofarads. An AC capacitance check found it. About 8 pF
   (640 um2 of gate) then brought the droop from 119 mV to 35 mV.

3.2 Unresolved sense latches in the droop bench
   The sense latches start unresolved and flip on their own, which set a
   false rest level. A first read now settles them, and the measured read
   comes a cycle later with reversed data.

3.3 Operating point of the decoder bench
   256 unresolved cells forced gmin stepping for about 600 s. Every cell is
   set by ``.ic``, and only four rows carry real cells.

3.4 Yosys dropped one variant
   The second read set a top attribute, and synth removed the other module.
   The top attributes are cleared and the design is not flattened.

3.5 No chparam after read_slang
   read_slang elaborates at once. The fast wake-up variant takes its count
   through ``-G WAKE_CYCLES=4`` and a rename, and the Makefile passes the
   same value to Icarus.

3.6 d_cosim bit order
   A counter test showed that the first node of a bridge list is the
   vector's most significant bit. The wrapper's concatenations follow the
   node order.

3.7 RTL view early against the gate-level view
   The RTL phases came 252 ps before the gate-level ones at typical. A
   d_cosim delay of 350 ps brought the gap to 58 ps.

3.8 Power over its limit
   macro_power read 378 uW at typical against 350 uW. Ammeters on each
   block's supply gave 166 uW in the sequencer (three clock gates at every
   edge and five flip-flops stepped eight times a cycle), 70 uW in the phase
   buffers and their lines, 42 uW in the sense amplifiers and 46 uW in the
   bitlines. The wake-up counter is now gated by a plain AND and the write
   flag is a latch open at idle steps, which leaves one clock gate
   (148 uW, then 143 uW). The sense amplifier's reset devices went from 3
   and 2 um to 2 and 1 um (offset sigma 12.5 mV against 11.4 mV, resolve
   245 ps at slow), the precharge devices from 1 um to 0.6 um (restore
   420 ps at slow) and the PRE_N buffer from buf_8 to buf_4. The same run
   then read 336 uW.

3.9 VDDP droop over its budget again
   ``make crossings`` read 66.0 mV of VDDP droop in power_switch_droop at
   1.32 V against the plan's 50 mV, and the bench read 66.0 mV at fast and
   56.0 mV at typical. The 35 mV of note 3.1 was read before the sense
   amplifier changed (note 3.8) and was not read again, and the bench
   still drove SAE through buf_8 where the core has buf_4. With buf_4 the
   bench read 63.2 mV at fast; 12 pF of decoupling gave 48.3 mV, and 14 pF
   (1,120 um2) gives 43.8 mV at fast and 35.6 mV at typical.

3.10 Power over its limit after the read timing change
   With the sense flop of note 5.1 and the extracted column, macro_power
   read 353.9 uW at typical against 350 uW. Ammeters on each block's
   supply gave 154 uW in the sequencer, 61 uW in the columns' VDDP, 42 uW
   in their VDD, 55 uW in the five phase buffers, 31 uW in the generator
   and 7 uW in the decoder. The sequencer alone, with one ammeter a cell,
   gave 39 uW in the kit clock gate in front of the counter and 22 to 24 uW
   in each of the four counter flops. A single flop with a steady input
   draws 15.6 uW at 800 MHz.

   First, a three-bit Gray counter (one flop fewer, every phase a function
   in which each bit appears once) read 154 uW against 158 uW for the
   sequencer alone: the bit that moves four times a cycle drives more
   gates, and the sense flop clocked twice. It was not kept.

   Second, the clock gate was removed. At idle (0000) every counter bit but
   s3 already shifts in a zero, so s3's input takes the run condition and
   the flops take CLK directly. The sequencer alone read 110 uW in
   back-to-back cycles, and macro_power 315.7 uW. The counter now moves at
   the clock edge itself, about one gate earlier, so the wordline opens
   earlier while SAE stays on the falling clock edge: column_read at slow,
   -40 C put the wordline's 50% point at 2.186 ns from the launching edge
   (2.418 ns before), SAE at 2.754 ns and Q at 3.556 ns. The price is at idle with CLK running: 62.9 uW
   against 15.4 uW with the gate, which stopping CLK or raising PD removes.
   CLK now drives four flop clock pins, a NOR3 and an AND2, about 17 fF
   against 10 fF before; the clock's driver supplies that charge, and it
   is not in the power figure (about 19 uW at 800 MHz).

3.11 Counter vector with two kinds of driver
   The counter wrote three bits of ``step`` in an always_ff block and took
   the fourth from the step2 flop's port. Icarus 13 accepted it, but
   Icarus 12, which comes first on PATH when /usr/bin leads it, stopped
   with "Part select is double-driving unresolved wire". Each counter bit
   is now a variable of its own, and ``step`` is assembled from them.

3.12 Wake-up counter short of setup at the slow Liberty corner
   The first routed run of the sequencer (sequencer_flow) missed setup at
   the slow Liberty corner by 0.18 ns on six bits of the 11-bit binary
   wake-up counter and on READY: a NAND4, a fanout buffer, a NOR3 and an
   XOR2 after the counter's clock-to-output, on a clock that passes the
   wake-up AND gate. Three runs with other flow settings did not close it:
   a setup margin of 0.15 ns, placement without timing drive, and 35 %
   utilisation gave -0.06 to -0.25 ns. The count is now an 11-bit XNOR shift
   register (x^11 + x^9 + 1, period 2047) with a registered match, so every
   path has at most one gate or one compare tree; READY still rises on the
   512th edge after reset (sequencer_sim), and the routed sequencer met
   setup with 0.034 ns to spare.

3.13 Port buffers and hidden gating checks in the flow
   The flow's buffers on the output ports made WLEN_N miss its falling-edge
   budget, and the periphery already drives each phase line through a kit
   buffer, so the outputs have none. A generated clock on the sense NOR3's
   output hid that gate's own gating check, so the counter bits into it
   carry explicit data checks against CLK (flow/sequencer.sdc).

3.14 WLEN_N short of setup once CLK lost its tree
   With CLK left unbuffered (flow/pre_cts.tcl), the routed sequencer missed
   setup at the slow Liberty corner by 0.0745 ns at WLEN_N. The timer
   counted a falling SAE launched by the sense clock, which the old tree's
   skew had hidden (the counter flops were clocked 0.12 ns after the sense
   NOR3). SAE cannot fall at that edge, because the sense flop is cleared
   before its one clock edge in step 1, so that edge is a false path in
   flow/sequencer.sdc.

3.15 READY short of setup behind the wake-up tree
   The wake-up clock's AND gate, the tree builder's root buffer and a leaf
   buffer delayed READY's launch by 0.49 ns, while the counter's clock
   has no buffer, and READY into s3 missed setup at the slow Liberty corner
   by 0.0132 ns. buf_4 in that tree reached only +0.0007 ns. The root buffer
   is taken out after the tree is built, so the AND gate drives the two
   leaf buffers, and the worst slack became 0.058 ns.

3.16 Asynchronous inputs reported as unconstrained
   check_setup warned that RST_N and PD had no input delay, since only
   set_max_delay bounds them, and the report parser had ignored the
   warning. Both now carry a zero input delay on CLK, the set_max_delay and
   hold false path still govern them, and scripts/flow_report.py fails on
   any check_setup warning.

3.17 SAE_EN short of setup from the write latch
   The first routed run after the sequencer lost its sense flop missed setup
   at the slow Liberty corner by 0.34 ns (0.37 ns in the fast wake-up
   variant) at SAE_EN. The output check timed the write latch's path to the
   pin within one step, while the flag only has to settle before s3 rises at
   the launching edge, because s3 holds SAE_EN low until then. SAE_EN is now
   a retyped nor2b_2 (``sense_window``) with a data check at its pins that
   holds the flag ahead of s3, the latch's path to the pin is a setup false
   path, and the rerun met timing with 0.051 ns to spare.

4. Benches and model
====================

4.1 Measures in a deck run from .control
   ``.meas`` lines beside a ``tran`` issued in ``.control`` made ngspice run
   the transient a second time in batch mode, and their results were not
   vectors there, so the bit count failed. The whole-macro decks now compare
   samples of a linearized grid with vector operations, which also keeps
   ``meas`` from printing lines that read as figures.

4.2 CPU time of the whole macro
   macro_short took 70 ms a timepoint at reltol 1e-4 (2.9 Newton iterations
   a point over about 3,000 PSP devices). The whole-macro decks relax reltol
   to 1e-3, which halved the time and kept every bit.

4.3 Self-consistent cell ratio ran to zero
   A first form of the static read model solved for the ratio with the trip
   point of the candidate pull-down. The trip point rose faster than the low
   node as the pull-down shrank, and the iteration ran to a ratio of zero.
   The trip point is now taken for the drawn cell, so the model checks the
   drawn ratio against the one it needs.

4.4 Kit cells defined twice
   The configuration included the kit's standard-cell netlist, which signoff
   already adds for the cells in use, so every run warned of redefined
   subcircuits. The include was removed.

4.5 No sum() in ngspice
   The access measure counted grid points below the threshold with sum(),
   which ngspice does not have, so column_read printed no access time. The
   count is now the mean of the comparison times the window's length.

4.6 Cycles launched one edge early
   The benches raised CS 2.5 ns before the launching edge, so the idle
   sequencer saw it one edge earlier and launched there. Every cycle ran a
   period early, and column_read timed access from the edge after the true
   launching edge, a period short (3.0 ns read, and 4.1 ns from the true edge at slow,
   85 C). CS now rises half a period before the launching edge.

4.7 No CPU time in the logs
   ``rusage totcputime`` prints nothing in ngspice 45. The benches use
   ``rusage time``, which prints the total analysis time.

4.8 Slow factorisation at ss, -40 C
   column_read at slow, -40 C took eight times the CPU time of the same
   run at 85 C with the same number of timepoints. ngspice's statistics
   put it in the matrix factorisation (191 s against 5 s for the sequencer
   alone), where nodes reached only through off devices at ss, -40 C give
   entries near the floating-point limit, and KLU could not find the
   operating point there at all. A 1 TOhm shunt from every node to ground
   (rshunt=1e12 in the configuration's options) brought the factorisation
   back to 4 s with the same results.

4.9 Two Icarus versions on one machine
   With /usr/bin first on PATH, as a user of the distribution's Python
   would have it, the Makefile built the RTL views with Icarus 12, and
   ngspice's d_cosim, which loads the Icarus 13 runtime installed beside
   it, refused them ("VVP input file 12.0 can not be run with run time
   version 13.0"), so every function bench gave no value. .ci/run now puts
   ngspice's folder first on PATH, which leaves the distribution's Python
   where it was.

4.10 Sparse 1.3 stalled on the wake-up run
   With the eight-unit reservoir and the shielded column, macro_wakeup at
   typical had not finished after 40 minutes in a clean-clone CI run, and a
   60 ns cut of its deck run alone was still in the transient after 19 CPU
   minutes. The same cut with ``.option klu`` took 100 s, 93 s of it in
   device evaluation and 3.5 s in factorisation, so the time had gone into
   ngspice's default Sparse 1.3 solver, most likely in the standby part of
   the run, where the array's supply floats on its switch behind the 1 TOhm
   shunts of note 4.8. Every whole-macro deck and column_read now select KLU
   in gen_macro.py. Paired runs gave the same timepoints and the same
   figures: macro_short at slow 3,905 points and 64 bits in 233 s against
   363 s, column_read at slow 3.556 and 3.55 ns in 231 and 221 s against
   498 and 363 s, and macro_wakeup at typical 13,852 points, 32 bits and
   323.5 ns of READY margin in 620 s, against 1,247 s with the five-unit
   reservoir. With the shunts of note 4.8 in place, KLU found column_read's
   operating point at slow, -40 C, and macro_short's at all five corners.
   macro_wakeup, which starts in standby with VDDP floating on its switch,
   found none at sf_cold (a singular matrix at floating cell and write
   driver nodes, then NaN everywhere), where Sparse 1.3 had needed source
   stepping. Other pivot thresholds or more gmin and source steps did
   not help; a gmin of 1e-14 S in place of 1e-12 S gave the operating point
   in 6 s, with VDDP at 0.19 V against 0.16 V from Sparse 1.3, and the deck
   now sets it. No bench uses ``.noise``, which KLU breaks.

4.11 Pull-down fit out of its range
   The bitline model's first run at slow found no low node and gave a read
   current of zero. The pull-down's linear constants are fitted at 0.05 and
   0.15 V across it, where velocity saturation makes the fitted threshold
   0.86 V at slow, so the fitted current peaks at 0.22 V and falls to zero
   above it, while the search ran up to the rail. The search for the low
   node now stays below the fitted peak, where the balance has one root, and
   the model gave 212.3 mV against the extracted column's 206.8 mV.

4.12 Probes of the drawn column in a command bench
   The reference read of model_bitline first stopped on ``.ic
   v(xcol.xcell15.q)``, because a command bench gets the extracted column
   as it is and signoff renames such probes only in decks that it runs
   itself. scripts/model_bitline.py now writes them as the extraction names
   the nets (``xcol.xcell15_q``).

4.13 A planted cell fault that LVS still matches
   The first choice of the model's planted fault, the access device at the
   pull-down's 0.15 um, broke LVS in the column (its gate no longer reached
   the wordline's poly) and DRC, and so did 0.20 and 0.22 um, because the
   cell's poly is drawn for 0.30 um. A longer access device (0.14 to
   0.16 um) still matched, but raised the read current through the kit's
   reverse short-channel effect, which moved the split the wrong way. An
   access device twice as wide matches LVS, so access_width_slip uses it;
   the kit's DRC deck flags its spacing to the N-well and in Metal1.

4.14 Butterfly of the margin model near the trip point
   The first trim choice by the margin model found five or seven crossings
   of the butterfly at 18 of its 72 code and condition points. Near the
   trip point the transfer curve is almost vertical, and its output taken
   from the input's root jumped between the branches. The output is now
   read on the 45-degree line itself, and the lobes lie between the
   outermost crossings, since two slivers under 1 mV remain at code 0, 85 C
   and 1.32 V.

5. Read timing
==============

5.1 SAE before the wordline
   The first build of the earlier SAE (SAE from the low half of step 1)
   read wrong data at slow: SAE rose 8 ps before the wordline's 50% point.
   Yosys had built WLEN_N from two o21ai levels, so the wordline came
   1.425 ns after the step 1 edge instead of about 1.16 ns. WLEN_N is now a
   retyped NAND2 of step 2 and the wordline's permission (``phase_nand`` in
   rtl/sequencer.sv, kept through synthesis as a kit cell), and the wordline comes
   1.162 ns after the edge.

5.2 Split under mismatch short with a fast SAE buffer
   With SAE driven by buf_8, the single-read bench under mismatch gave a
   split at SAE of mean minus three sigma 67 mV against the 80 mV that the
   sense offset needs (six sigma of 12.5 mV, divided by the 0.94 sag
   ratio). buf_4 moves SAE about 0.1 ns later; the same 50-sample run then
   gave 135 mV. The access time stays under 3.6 ns at slow.

5.3 Rail sag hidden from the timed read
   column_read first timed its read right after idle, so the 15.9 mV sag of
   the rail after ten back-to-back accesses (note 2.9) never reached a
   measured read. The bench now times the read of cycle 10, at the bottom of
   the sag, and prints the ratio of its split to the idle read's split
   (split_sag_ratio, at least 0.94 at slow at both temperature ends). The
   sag itself is kept, not removed.

5.4 Whole-macro wake-up time
   macro_wakeup took 1,750 s of CPU at a 50 ps maximum step. Its long
   wake-up count has no edges faster than the clock, so its maximum step is
   200 ps; the figures stayed the same and the run took 1,168 s (13,868
   against 21,784 timepoints).

5.5 Split under mismatch on the drawn array's loads
   The benches loaded the read row with 7.5 fF for the other fifteen
   columns, a 2.5 um pitch, read row 15, the lightest, and gave the phase
   lines 12 fF. The drawn column is 7.065 um wide, and its extraction gives
   2.81 fF of wordline wiring a column on rows 1 to 14 and 2.32 fF on SAE
   inside each column. With those loads (commit 7443948, schematic
   periphery and extracted column, row 14 read, SAE still placed by a
   source in the single-read bench), column_split at slow gave a nominal
   split of 135.2 mV with the wordline rising in 214 ps (10 to 90 %) and
   SAE 0.250 ns after it, and a mean minus three sigma of 55.3 mV over 50
   samples, against the 80 mV of the project's row. The heavier SAE line
   slowed SAE's buffer as much as the wordline, so the gap barely moved,
   but the weak cell no longer keeps the split. column_read at slow gave
   an access time of 3.658 ns at -40 C and 3.650 ns at 85 C, with 395.8 mV
   at SAE 0.556 ns after the wordline, so the macro keeps its margin while
   the bench that holds it under mismatch does not. No SAE placed by a
   clock edge follows the wordline and the cell at every corner, so SAE now
   comes from a replica bitline (section 7).

6. Layout
=========

6.1 Placement by two integers
   KLayout reads ``DTrans(3, 4)`` with two integers as a rotation and mirror
   code (it prints ``m135 0,0``), not as a displacement, so a cell placed
   that way lands at the origin, turned. Both scripts place every instance
   through ``DTrans(DVector(x, y))``.

6.2 Minimum rules met one by one
   DRC on the first drawings found M1.b (Metal1 space 0.18 um), pSD.b and a
   pSD notch between pull-ups, M2.d, M3.d and M4.d (minimum area of a lone
   via landing), Gat.d and Cnt.b at the device contacts, NBL.b, and
   coordinates off the 5 nm grid. The scripts place every shape on the
   grid, pad lone landings to the minimum area, keep the contacts at a
   0.2 um pitch inside the devices and stagger the pull-ups so that their
   pSD meets without a notch. The substrate tie grew to the kit's minimum
   ptap size.

6.3 Estimated wire loads in LVS
   The column's and the generator's schematics carried estimated wire loads
   as ideal capacitors (cw_*), which LVS refuses as elements with no device
   in the layout. The drawn leaves lost them, and their wiring now comes
   from the capacitance-only extraction (91.8 fF in the column, 529.7 fF in
   the generator).

6.4 Wide lines the kit's deck does not see
   The project's rule script (scripts/ihp_rules.py) checks the wide-metal
   spacing of the kit's rules. Its test case of two wide lines facing each
   other over a long run is flagged by the script and passes the kit's
   deck, so the script is stricter there. Neither layout has such a pair.

6.5 Wordlines coupled across the shared bitline contact
   The same review saw an unselected wordline rise to 82.6 mV when its
   neighbour opened. Rows of neighbouring pairs face each other across
   their shared bitline contact, where their Metal3 wordlines ran 0.5 um
   apart, and the extraction gave 0.74 fF between them in each column.
   The wordlines moved 0.06 um away from the contact, and a grounded Metal3
   line between them lands on both Metal2 ground lines. The review then
   read 23.4 mV.

6.6 Two layout builds at once
   The first CI run with two planted faults that rebuild the layout
   (trim_select_swapped and access_width_slip) failed in the faults check:
   the kit's PCell library writes its preprocessed bondpad code to a fixed
   name in the temporary folder and deletes it after loading, and the two
   fault copies built their layouts at the same time, so one KLayout found
   the file gone. Each layout build now gets a temporary folder of its own
   under build/tmp/, and two copies built side by side without error.

6.7 A layout fault that stopped at the extraction
   The first faults check after the column's extraction joined ``make
   layout`` (note 5.5) did not catch sense_input_via_missing: the extraction
   refuses a layout that fails LVS, so the fault's ``make -B layout`` exited
   with an error, and signoff counts a failed fault build as no catch. That
   fault now rebuilds the layouts alone (``make -B build/gds/column.gds``),
   and its LVS failure is caught again.

6.8 Minimum rules in the new Q stage and replica column
   DRC of the column with the sense amplifier's Q stage found pSD.b
   (0.08 um between the reset row's pSD and the Q stage's), M2.d (a Q
   landing of 0.132 um2), NW.b and NBL.b (the N-well tap 0.01 um from the Q
   stage's PMOS, then its well 0.27 um from the latch's and the generated
   buried layer 1.38 um from the tap's own) and, in the replica column,
   M1.b at a gate contact. One pSD box, a taller landing, one N-well from
   the latch over the moved tap and one Metal1 box cleared them. In the
   generator's MOS reservoir, the facing gate contacts of two devices sat
   0.14 um apart (Cnt.b, 30 places) and moved to 0.22 um with a poly bridge
   between each pair. Shrinking the Q stage's loads from 1.5 to 0.9 um then
   ended their pSD 0.195 um above the latch row's, where it had overlapped
   it, and pSD.b (0.31 um) failed at six places until a pSD box joined the
   two.


6.9 SAE wiring after the reset devices shrank
   With the sense amplifier's reset devices at half width, the four reset
   gates share one poly bar and contact, and the cross-coupled row lost its
   SAE contact, so SAE's wiring in the column fell from 2.32 to 2.03 fF.
   tests/test_array_loads.py failed on the typed figure (14.6 % off, against
   10 %), which now follows the extraction, and the single-read, offset and
   model benches' SAE gate loads follow the new widths.

7. Self-timed read
==================

7.1 Wide single fingers in the sense timer
   The first SAE driver was one PMOS finger of 60 um, and SAE rose in
   265 ps (10 to 90 %) into its 241 fF at slow. The kit's PSP model gives a
   60 um finger 1.49 mA at slow against 6.16 mA for ten fingers of 6 um, so
   every wide device of the timer is fingered at 2 um, and the edge became
   105 ps.

7.2 Replica bitline heavier than the bitline
   The first drawn replica column carried a copy of the sense input pair's
   gate with its source and drain at VSS. Its channel is then held on,
   where the pair's own sits near threshold in reset, and the AC run of
   model_bitline at slow gave the replica bitline 22.2 fF against 16.3 fF
   for BL. SAE came 40 ps late, and the model, which took the extracted
   read's split at that later SAE, was 24.6 % off. The copy is gone and the
   trip inverter's gates stand in for the pair's: the replica bitline reads
   15.9 fF and the model 9.9 % at slow.

7.3 Replica row counted twice
   column_split put the replica row 36 ps behind the read row at slow. The
   replica column's sixteen cells already carry 37.1 fF of wordline wiring
   (its extraction), and the periphery added sixteen columns of row wiring
   on top as the route across the array. The route is now held to the
   heaviest row's wiring less the replica column's own (benches/lib/
   array_loads.spice), and the skew read 4 ps.

7.4 Power over its limit with the self-timed read
   The first build of the self-timed read drew 352.3 uW in macro_power at
   typical against 350 uW. A copy of the run with each block on a supply of
   its own read 105.9 uW in the sequencer, 87.7 uW in the columns' VDDP
   devices, 46.3 uW in the phase buffers, 27.4 uW in the sense timer with
   the SAE line and 76.0 uW from VDD and IBIAS. The sense amplifier's Q stage
   went to 1.2 um and 0.6 um drivers (5.9 uW less in the same comparison on
   schematic columns), its reset devices to 1 um and 0.5 um (6.8 uW less),
   the SAE driver to 8 um and 3 um and the wordline drivers back to 5 um,
   which the read's early wordline left room for. A sharper SAE had raised
   the offset sigma at slow to 12.4 mV and halving the reset devices with
   the first timer to 12.7 mV, against the row's 12.5 mV, so the timer was
   shrunk until the sigma read 11.4 mV. macro_power read 340.1 uW with the
   12 um timer.

7.5 A model of the sense timer driven by an ideal waveform
   The first model of the self-timed SAE drove a copy of the sense timer
   with the model's replica bitline as a voltage source. The model's replica
   bitline crossed half of VDD within 0.1 ps of the extracted one at slow,
   but SAE came 38 ps early, because the source hid the trip inverter's
   kickback onto RBL and the SAE line had no amplifiers behind it, and
   model_agreement read 16.5 % at fs_hot. The model now adds the timer's
   delay from RBL's half-way point to SAE, read from its own block run of
   the read, where the timer drives the real SAE line: 0.3 to 3.6 % over the
   five corners.

7.6 Wordline and sense window closing on one edge
   With the read's wordline opening at the launching edge, WLEN and SAE_EN
   both fell at the step 3 edge, and at fast the row gate saw WLEN low only
   31 to 33 ps before sae_n rose, which would otherwise reopen both rows
   after the read. SAE_EN now falls at the step 4 edge, 1.41 ns after WLEN
   at ss_cold (logic_phases, gate level).

7.7 Power over its limit with data that changes
   macro_power had read 345.7 uW at typical, but its second read returned
   the same word as the first and its writes fell on cells whose state
   came from the operating point. Its measured cycles now write words 5, 10
   and 0 with the complement of what they hold and read each back, so every
   written cell and every Q bit changes, and the deck read 378.0 uW against
   350 uW with all 64 bits correct (commit 875c91f with the new data). A
   copy of that run with each block on a supply of its own read 108.2 uW in
   the sequencer, 84.7 uW in the sense amplifiers, 39.6 uW in the generator
   (9.3 uW of it charging the wordlines), 34.2 uW in the precharge devices,
   37.3 uW in the LATCH, PRE_N and WDEN buffers, 16.2 uW in the sense timer
   with the SAE line, 15.3 uW in the write drivers, 8.6 uW in the decoder
   and 7.9 uW in the row gate. In a block run of one sense amplifier
   (schematic, typical) a read took 109.8 fJ when Q turned and 65.5 fJ when
   it did not, 44.8 fJ of either in the reset devices. In a run of the
   routed sequencer alone, driving its periphery gates through back-to-back
   writes and reads, the four counter flip-flops took 20.0 to 23.5 uW each
   of the 146.2 uW that the run drew with those gates.

   The counter was the target, because each of its flip-flops takes all
   eight edges of a macro cycle while its state moves at two of them. Three
   attempts failed, and the row stands in signoff/pending at 378.0 uW.

   First, s2, s1 and s0 took CLK through an OR2 with the XNOR of the bit
   and its predecessor, so that each saw two edges of the eight. macro_power
   read 373.7 uW. The XNOR takes the bit's own output, which comes an OR
   delay and a clock-to-output after the edge, so at the slow Liberty
   corner it settled 0.16 ns after CLK fell, where a gating term must settle
   within CLK's high time.

   Second, a three-bit Gray counter (000 001 011 010 110 111 101 100) kept
   g0 on CLK and gave g1 and g2 CLK through an OR2 with g0 or its
   complement, which settles one clock-to-output after the edge. It passed
   the sequencer's testbench, and the sequencer alone read 150.7 uW against
   146.2 uW. The gated flip-flops still took 15.1 and 17.5 uW and their ORs
   6.9 and 9.4 uW, because an OR now charges the flip-flop's clock pin and
   its own two stages at every edge that it passes, where the clock's
   driver had charged the pin before, and g0 moves at four edges.

   Third, the same Gray counter with all three flip-flops on CLK read
   159.6 uW: one flip-flop less saved 6.9 uW, and the next-state and phase
   logic that the flow built for it cost more.
