# bomreadguard

bomreadguard is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2
(sg13_lv devices, 1.2 V), used as the line buffer of an image-sensor readout
chip. The bit cell is kept near its minimum cell ratio (pull-down to access
0.5). Read stability comes from a wordline underdrive: the wordline drivers
run from a rail VWL below VDD, set by a diode-connected replica of the access
device, an rppd ladder with a 3-bit trim and a two-stage Miller buffer with a
reservoir of cap_cmim and thin-oxide NMOS gate capacitance. The underdrive
grows in the cold, where the access device's threshold rises, while the read
margin is smallest at fast, 85 C, where that device is strongest. A SystemVerilog sequencer places the phases of a macro cycle
on eight edges of an 800 MHz clock, so one access takes 10 ns. Within a
read, SAE is timed by a replica bitline: sixteen cells of the drawn
geometry on a replica row that rises with the read row trip an inverter
and fire SAE through a driver into the sixteen sense amplifiers, and the
read row closes as SAE rises.

The critical column (sixteen cells, precharge, sense amplifier, write
driver), the replica column and the generator are drawn from the kit's
PCells by KLayout scripts, and every bench that contains them simulates
their extracted netlists. The decoder, the sense timer, the power switch
and the other fifteen columns are simulated from their schematics, with
the drawn column's wiring (benches/lib/array_loads.spice, checked against
the extraction by tests/test_array_loads.py), and the sequencer from its
RTL or from the netlist that the stock OpenROAD flow routed, with its wire
capacitance.

## 1. Datasheet

doc/datasheet.rst is the macro's datasheet: description and block diagram,
pins, operation and timing rules, electrical characteristics at each corner,
read assist and trim, standby and wake-up, layout, and what is not
characterised.

## 2. Results

Every figure below comes from `.ci/run` on a clean clone of commit b60346a
on 2026-12-26, with the distribution's python3 first on PATH and an empty
HOME. In that run `signoff run` ended in SIGNOFF PASS for
signoff/column.toml and signoff/wl_generator.toml, and in SIGNOFF OPEN for
signoff/bomreadguard.toml. The power row fails: the macro draws 378.0 uW at
typical against the specification's 350 uW, and the row stands in
signoff/pending after three failed attempts (doc/design_notes.rst, note
7.7). Every other row met its limit, both stretch rows among them, and every
planted fault was caught.
The view column says what each bench simulated: "extracted" marks a bench
that contains the drawn columns or the generator, which then run on their
capacitance-only extraction, with every other block on its schematic
(hand-written SPICE with junction areas and estimated wire loads, the kit's
PSP models, the sequencer as RTL or as its routed kit cells). signoff's own
lines call every simulated figure "on the schematic". "Worst" is the worst
value over the corners and temperatures that the row names.
doc/datasheet.rst gives every row at every corner, and the read access path
segment by segment (section 3.3), from the same run.

| figure | limit | worst | where | view | status |
|---|---|---|---|---|---|
| macro_rw bits read correctly (checkerboard and inverse, 512 bits) | at least 512 | 512 | typical | extracted | met |
| macro_short bits read correctly (words 0 and 15, both polarities) | at least 64 | 64 | every corner | extracted | met |
| read access time, critical column | at most 4.5 ns | 2.066 ns | slow -40 C | extracted | met |
| read access time, stretch | at most 3.0 ns | 2.066 ns | slow -40 C | extracted | met, stretch row |
| read static noise margin | at least 90 mV | 130.7 mV | fast | extracted generator | met |
| read static noise margin, mean - 3 sigma, 50 samples a corner | at least 30 mV | 57.87 mV | fast | extracted generator | met |
| write margin | at least 100 mV | 176.0 mV | slow | extracted generator | met |
| write margin, mean - 3 sigma, 50 samples a corner | at least 20 mV | 114.9 mV | slow | extracted generator | met |
| read Vmin | at most 0.90 V | 0.495 V | slow -40 C | extracted generator | met |
| read Vmin, stretch | at most 0.80 V | 0.495 V | slow -40 C | extracted generator | met, stretch row |
| smallest trim step | at least 15 mV | 22.17 mV | fs_hot | extracted generator | met |
| largest trim step | at most 35 mV | 26.36 mV | slow | extracted generator | met |
| power at 100 MHz, alternating reads and writes | at most 350 uW | 378.0 uW | typical | extracted | failed, pending |
| standby leakage per bit | at most 2.0 nA | 1.792 nA | fast | extracted | met |
| generator phase margin | at least 60 deg | 67.10 deg | fast | extracted generator | met |
| generator start-up to within 5 mV | at most 1000 ns | 398.8 ns | slow | extracted generator | met |
| model's bitline differential at SAE against the extracted column | at most 15 % | 2.25 % | typical | model against extracted | met |
| sequencer bench failures | at most 0 | 0 | no corner | RTL in Icarus | met |
| macro cycles checked by the sequencer bench | at least 64 | 940 | no corner | RTL in Icarus | met |
| unknown outputs after reset | at most 0 | 0 | no corner | RTL in Icarus | met |
| sequencer's worst setup or hold slack, 5 % derate | at least 0 ns | 0.0347 ns | slow Liberty | routed in OpenROAD | met |
| sequencer's detailed-route and antenna violations | at most 0 | 0 | | routed in OpenROAD | met |

The power figure counts the VDD pin and IBIAS at its pin voltage, and
leaves the charge of CLK and of the input pins to their drivers. In its six
measured cycles every written cell and every Q bit changes.

The project adds its own rows, in signoff/bomreadguard.toml.

| figure | limit | worst | where | view | status |
|---|---|---|---|---|---|
| macro_wakeup bits read correctly after the wake-up count | at least 32 | 32 | typical | extracted | met |
| READY after the rail has settled within 5 mV | at least 0 ns | 393.9 ns | typical | extracted | met |
| highest unselected wordline in column_read | at most 50 mV | 0.679 mV | slow 85 C | extracted | met |
| bitline split at SAE in a self-timed read of row 14, mean - 3 sigma, 30 samples a corner | at least 95 mV | 217.1 mV | sf_cold | extracted | met |
| replica row against the read row, 50 % points | at most 10 ps | 6 ps | slow | extracted | met |
| sense amplifier offset, sigma of 30 samples, with the sense timer's SAE edge | at most 12.5 mV | 11.44 mV | slow | schematic | met |
| sense amplifier offset without mismatch | at most 5 mV | 1.35 mV | fast | schematic | met |
| split at SAE after ten accesses over the idle read's split | at least 0.94 | 0.991 | slow 85 C | extracted | met |
| A and D pin current in standby | at most 20 nA | 1.188 nA | fast | extracted | met |
| VDDP droop while sixteen sense amplifiers fire | at most 50 mV | 37.45 mV | fast | schematic | met |
| margin model's best code against the code held in benches/lib/trim.spice | at most 0 codes | 0 | typical | margin model | met |

The read margin and write margin rows under mismatch run 50 samples with
fixed seeds at each of the five corners, the split at SAE 30 at each corner
and the sense offset 30 at slow. Each sample draws the mismatch of every
device in the bench, the generator's included. On silicon the generator's
offset is one value per die that every cell of that die shares, so the
samples treat it as independent from cell to cell where it is not; its
spread is part of each sample's spread.

The planted faults are caught in the faults check of the same run:
access_width_slip (the access device drawn twice as wide, in the schematic
and the layout script) fails model_agreement (18.05 to 24.16 %),
wden_wrong_counter_bit (WDEN decoded from the wrong counter bit) fails
logic_bench_failures, and trim_select_swapped (the tap select's TRIM1 gates
crossed) fails trim_step_min. The layout fault sense_input_via_missing is
caught by LVS in signoff/column.toml.

CI runs the wake-up bench at typical only. doc/wakeup_corners.rst records
`make wakeup-corners` at slow, fast, sf_cold and fs_hot, made on 2026-12-25
on the design of that day, before the self-timed read, the routed
sequencer and the present generator, and not made again since.

scripts/wave_review.py read the macro_rw waveforms of the same run. It
checks one wordline at a time, whose median while open lies within 26.5 mV
of the rail's (30 mV allowed), unselected wordlines (12.2 mV at most), bitlines restored before each
launch (0.1 mV below VDD at worst), SAE at least 0.22 ns after the
wordline in every read, Q moving only in reads, and the rail's droop
within a cycle (6.9 mV at worst, against the plan's 10 mV). When
back-to-back accesses start after an idle period, the rail sags by up to
13.6 mV, and it ends the run within 0.92 mV of its idle level.
doc/macro_rw_wave.png shows the last writes and the first reads, and the
datasheet's plots are drawn from the same run.

![macro_rw waveforms](doc/macro_rw_wave.png)

## 3. Layout

The critical column, the replica column and the generator are drawn by
layout/column.py (both columns, from the same cell) and
layout/wl_generator.py, which place the kit's PCells and wire them, and
`make layout` writes build/gds/. Each is checked by the kit's DRC deck, LVS
against its schematic and a capacitance-only extraction, run by
`signoff run signoff/column.toml` and `signoff run signoff/wl_generator.toml`,
which also simulate the column and the generator alone at three corners.
The table gives the results of the same CI run.

| block | size | area | devices, ports | DRC (kit deck) | LVS | wiring extracted | block row |
|---|---|---|---|---|---|---|---|
| column | 7.065 x 55.165 um | 390 um2 | 148 devices and 25 ports | no violation | match | 115.9 fF | column_rw: 0 errors (at most 0) at typical, slow and fast |
| replica_column | 6.765 x 31.235 um | 211 um2 | 101 devices and 5 ports | no violation | match | 64.0 fF | none of its own; its extraction runs in column_split and the macro benches |
| wl_generator | 139.8 x 82.6 um | 11,544 um2 | 108 devices and 8 ports | no violation | match | 752.5 fF | trim_step_min: 22.30 mV (at least 15) at fast |

scripts/ihp_rules.py checks two of the kit's rules on the layouts in CI:
LU.b (every part of an N+ area outside NWell within 20 um of a substrate tie)
and the wide-metal spacing. It found no violation. The plots are drawn by
scripts/plot_layout.py.

![column layout](doc/column_layout.png)
![generator layout](doc/wl_generator_layout.png)

## 4. Benches

Every bench but the three command benches below is a plain ngspice deck
under benches/, run by `signoff` at the corners of the specification. The whole-macro decks (macro_rw, macro_short,
macro_power, macro_leakage, macro_wakeup) are written by benches/gen_macro.py
and committed with it. They save only the nodes that they measure, relax
reltol to 1e-3 and use ngspice's KLU solver (doc/design_notes.rst, note
4.10). The function benches run the sequencer's RTL through d_cosim.
The power, leakage and access benches run its routed netlist on the kit's
standard cells: `make build` takes the RTL through the stock OpenROAD flow
(flow/run.sh), which builds no clock tree where the sinks need none, and
scripts/gl2spice.py writes the routed netlist as SPICE with each net's
wire capacitance from the flow's SPEF. tests/test_routed_cells.py compares
the routed cell lists with the simulated ones. All
whole-macro benches but macro_wakeup use a variant of the sequencer whose
wake-up count is 4 clock periods (5 ns), routed by the same flow, so that
they spend no time waiting for READY. macro_wakeup runs the product's top cell with its count of 512, at
a maximum step of 200 ps, since nothing in its long wait moves faster than
the clock.

The table gives each whole-macro bench's size and cost on one ngspice thread,
from the same CI run (analysis time as ngspice reports it, with up to eight
runs in parallel).

| bench | circuit | corners | timepoints | CPU time |
|---|---|---|---|---|
| macro_rw | whole macro, RTL sequencer, 64 cycles | typical | 29,270 | 46.8 min |
| macro_short | whole macro, RTL sequencer, 8 cycles | 5 corners | 3,988 to 4,258 | 6.6 to 7.0 min each |
| macro_power | whole macro, gate-level sequencer, 4 cycles that set the data and 6 measured | typical | 4,395 | 10.7 min |
| macro_leakage | whole macro, gate-level sequencer, PD high for 30 ns | fast | 610 | 0.8 min |
| macro_wakeup | whole macro, RTL sequencer with the product's count, 0.7 us | typical | 13,941 | 17.5 min |
| column_read | generator, decoder, critical column and replica column, 15 column loads, gate-level sequencer | slow at -40 and 85 C | 5,027 and 5,059 | 7.0 min each |

Three command benches carry the model and the logic. model_bitline fits the
bitline model's parameters from block runs at each corner (the rail and the
read devices, benches/model/bitline_devices.sp; the wordline and SAE edges,
benches/model/bitline_timing.sp; the bitline's wire capacitance read from
the extracted column and its devices' capacitance from an AC run) and
compares it with one read of row 14 of the extracted column (column_split's deck),
about 10 CPU seconds a corner. sequencer_sim runs the self-checking Icarus
testbench benches/sequencer_tb.sv around its own model of the phase table
(about 2 CPU seconds). sequencer_flow takes the sequencer through the kit's
stock OpenROAD flow (flow/run.sh, one core) and times the routed block at
the slow and fast Liberty corners with a 5 % derate (about 1.5 CPU
minutes).

Four records are made outside CI, because each costs more than CI can
carry. `make crossings` runs each block's shortest bench at the crossings
of the corner ranges (doc/crossings.rst), `make wakeup-corners` runs
macro_wakeup at slow, fast, sf_cold and fs_hot (doc/wakeup_corners.rst),
`make trim-record` makes the trim choice with the margin model
(doc/trim_record.rst), and `make trim-access` runs the bitline model over
the trim codes at slow (doc/trim_access.rst). `make devices` writes
model/devices.toml from the device_fit bench at every corner.

## 5. Use

`signoff` is a tool that the project needs, as are ngspice, Icarus Verilog,
Yosys, KLayout, Magic, Netgen and the OpenROAD flow scripts with the IHP
SG13G2 kit. signoff runs every bench at its
corners and judges each figure against the specification's limits in
signoff/bomreadguard.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

On a fresh machine, two commands cover the main job and the tests:

```
make demo     # the whole macro writes and reads both patterns at typical, printing each word read
.ci/run       # builds its own Python environment under build/venv, then runs make test
```

`make sim BENCH=column_read CORNER=slow` runs one bench at one corner.
`make test` is the test command that .ci/run calls: pytest, the project's
rule script on both layouts, `signoff run` on each configuration, and the
waveform review. .ci/run installs python3-venv where it is missing, because
the distribution's Python refuses pip installs, and needs nothing in HOME.

The ngspice analyses of that CI run (720 runs) add up to 225.6 CPU
minutes, of which macro_rw takes 46.8, the write margin's 255 runs 44.2 and
column_split's 155 runs 40.2. The whole of .ci/run took 259.8 CPU minutes
(user and system time), so two cores need about 130 minutes, more than
CI's 120 on a two-core machine. .ci/run printed a wall time of 3,176 s on
this machine's eight cores, with nothing else running.

## 6. Documents

The documents below hold the design's records.

| file | content |
|---|---|
| doc/datasheet.rst | the macro's datasheet, with its characteristics from the last CI run |
| doc/design_review.rst | findings against the plan and the test or run that covers each |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/crossings.rst | each block's shortest bench at the crossings of the corner ranges, made on 2026-12-25 before the self-timed read |
| doc/wakeup_corners.rst | the whole-macro wake-up run at the four other corners, made on 2026-12-25 before the self-timed read |
| doc/trim_record.rst | the margin model's trim choice, with both margins of every code on the typical die, made on 2026-12-25; CI's row trim_code_held makes the choice again on the present design |
| doc/trim_access.rst | the bitline model's split at SAE and access time over the trim codes at slow, made on 2026-12-25 on the read whose SAE came from a clock edge |
| signoff/pending | rows and parts not met or not built yet, with their reasons |
