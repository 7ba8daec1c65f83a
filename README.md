# bomreadguard

bomreadguard is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2
(sg13_lv devices, 1.2 V), used as the line buffer of an image-sensor readout
chip. The bit cell is kept near its minimum cell ratio (pull-down to access
0.5). Read stability comes from a wordline underdrive: the wordline drivers
run from a rail VWL below VDD, set by a diode-connected replica of the access
device, an rppd ladder with a 3-bit trim and a two-stage Miller buffer with a
cap_cmim reservoir. The underdrive grows in the cold, where the access device's
threshold rises. A SystemVerilog sequencer places the phases of a macro cycle
on eight edges of an 800 MHz clock, so one access takes 10 ns.

The design is a first cut on the schematic. Nothing is drawn yet.

## 1. Block diagram

The diagram shows the signal flow of one access.

```
 CLK 800 MHz --> sequencer (SystemVerilog) --> LATCH PRE_N WLEN_N SAE WDEN, READY
 CS WE RST_N -->      |                          |
 A[3:0] ---------------------------> row_decoder (input latch, NAND-NOR, VDDP inverter,
 IBIAS 10 uA --> wl_generator --VWL-->             driver inverter on VWL) --WL[15:0]-->
 TRIM[2:0]   -->  (replica, rppd ladder,                                    16 x column --> Q[15:0]
 PD          -->   Miller buffer, cmim)     D[15:0] --> (16 bitcells, precharge, sense_amp,
                                                         write_driver with data latch)
 PD --> power_switch (long PMOS header): VDD --> VDDP for decoder, sense, write, Q and logic
```

The array, the precharge devices and the generator sit on VDD. The decoder,
sense amplifiers, latches, write drivers, phase buffers and the sequencer sit
on VDDP behind the power switch, which PD opens.

## 2. Results

Every figure below comes from the schematic (hand-written SPICE with
junction areas and estimated wire loads, the kit's PSP models), from
`signoff run signoff/bomreadguard.toml` on 2026-12-25. Nothing is extracted
yet. "Worst" is the worst value over the corners and temperatures that the
row names.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| macro_rw bits read correctly (checkerboard and inverse, 512 bits) | at least 512 | 512 | typical | met |
| macro_short bits read correctly (words 0 and 15, both polarities) | at least 64 | 64 | every corner | met |
| read access time, critical column | at most 4.5 ns | 4.122 ns | slow, -40 C (4.108 ns at 85 C) | met |
| read access time, stretch | at most 3.0 ns | 4.122 ns | slow, -40 C | missed, stretch row |
| read static noise margin | at least 90 mV | 130.2 mV | fast | met |
| read static noise margin, mean - 3 sigma, 50 samples | at least 30 mV | 180.3 mV | typical | met |
| write margin | at least 100 mV | 176.0 mV | slow | met |
| write margin, mean - 3 sigma, 50 samples | at least 20 mV | 284.4 mV | typical | met |
| read Vmin | at most 0.90 V | 0.515 V | slow, -40 C | met |
| read Vmin, stretch | at most 0.80 V | 0.515 V | slow, -40 C | met, stretch row |
| smallest trim step | at least 15 mV | 22.2 mV | fs_hot | met |
| largest trim step | at most 35 mV | 26.4 mV | slow | met |
| power at 100 MHz, alternating reads and writes | at most 350 uW | 337.6 uW | typical | met |
| standby leakage per bit | at most 2.0 nA | 1.731 nA | fast | met |
| generator phase margin | at least 60 deg | 66.2 deg | fast | met |
| generator start-up to within 5 mV | at most 1000 ns | 363.9 ns | slow | met |
| model bitline differential against the extracted column | at most 15 % | | | not built |
| sequencer bench failures, cycles checked, unknowns after reset | 0, 64, 0 | | | not built |
| sequencer slack and route violations | 0 ns, 0 | | | not built |

The project adds its own rows, in signoff/bomreadguard.toml.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| macro_wakeup bits read correctly after the wake-up count | at least 32 | 32 | typical | met |
| READY after the rail has settled within 5 mV | at least 0 ns | 408.8 ns | typical | met |
| highest unselected wordline in column_read | at most 50 mV | 0.72 mV | slow | met |
| A and D pin current in standby | at most 20 nA | 1.25 nA | fast | met |

scripts/wave_review.py reads the macro_rw waveforms of the same run and
checks one wordline at a time at the rail's level (largest error 1.9 mV,
highest unselected wordline 13.7 mV), bitlines restored before each launch
(0.1 mV below VDD at worst), SAE at least 1.12 ns after the wordline in
every read, Q moving only in reads, and the rail's droop within a cycle
(8.5 mV at worst, against the plan's 10 mV). When back-to-back accesses start
after an idle period, the rail sags by up to 15.9 mV over the first ten
cycles before the buffer catches up, and it is back within 1 mV from the
fifteenth cycle on. doc/macro_rw_wave.png shows the last writes and the first
reads.

![macro_rw waveforms](doc/macro_rw_wave.png)

## 3. Pins

The macro cell `bomreadguard` has the following pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| CLK | in | 800 MHz clock, eight periods make one macro cycle |
| RST_N | in | sequencer reset, active low |
| CS | in | cycle request, sampled at every rising CLK edge while the sequencer is idle and READY is high |
| WE | in | write when high, sampled with CS |
| A[3:0] | in | word address, latched on the launching edge |
| D[15:0] | in | write data, latched on the launching edge |
| Q[15:0] | out | read data, held until the next read, not valid while PD is high |
| READY | out | high once the wake-up count has run after reset, requests are ignored while low |
| TRIM[2:0] | in | underdrive code, static, 0 is the least underdrive |
| PD | in | standby, active high |
| IBIAS | in | 10 uA bias current sunk by the generator |

## 4. Operation

A macro cycle starts at the first rising CLK edge at which the sequencer is
idle and CS is high. A cycle requested at the edge that ends the previous one
runs back to back with it. The table gives the phases of each step, numbered
by the rising edge that starts it.

| step | read | write |
|---|---|---|
| 0 | LATCH low (A and D held), PRE_N high | same |
| 1 | WLEN_N low | WLEN_N low, WDEN high |
| 2 | SAE high, WLEN_N high | |
| 3 | | WLEN_N high |
| 4 | SAE low, Q held by the latch | WDEN low |
| 5 to 7 | PRE_N low, LATCH high | same |

The rules below are those that the benches run. Setup and hold are not
characterised yet.

| rule | value |
|---|---|
| CS setup before the launching edge, and low at the edge before it | 0.6 ns |
| A, D and WE setup before the launching edge | 2.5 ns |
| A, D and WE hold after the launching edge | 7.5 ns |
| PD changes | only while no cycle is in progress |
| RST_N | low while PD is high, and for at least 20 ns after PD falls |
| wake-up count after RST_N rises | 512 clock periods (640 ns) |

TRIM is set to code 3 (doc/trim_record.rst gives the search that chose it).

## 5. Benches

Every bench is a plain ngspice deck under benches/, run by `signoff` at the
corners of the specification. The whole-macro decks (macro_rw, macro_short,
macro_power, macro_leakage, macro_wakeup) are written by benches/gen_macro.py
and committed with it. They set a maximum step of 50 ps, save only the nodes
that they measure, and relax reltol to 1e-3. The function benches run the
sequencer's RTL through d_cosim. The power, leakage and access benches run its
gate-level netlist on the kit's standard cells, built by `make build` with
Yosys and scripts/gl2spice.py. All whole-macro benches but macro_wakeup use a
variant of the sequencer whose wake-up count is 4 clock periods (5 ns), so
that they spend no time waiting for READY. macro_wakeup runs the product's top
cell with its count of 512.

The table gives each whole-macro bench's size and cost on one ngspice thread,
from the same run (analysis time as ngspice reports it, with up to eight
runs in parallel).

| bench | circuit | corners | timepoints | CPU time |
|---|---|---|---|---|
| macro_rw | whole macro, RTL sequencer, 64 cycles | typical | 28,900 | 24.2 min |
| macro_short | whole macro, RTL sequencer, 8 cycles | 5 corners | 3,921 to 4,124 | 3.8 min each |
| macro_power | whole macro, gate-level sequencer, 6 cycles | typical | 2,538 | 4.2 min |
| macro_leakage | whole macro, gate-level sequencer, PD high for 30 ns | fast | 610 | 0.7 min |
| macro_wakeup | whole macro, RTL sequencer with the product's count, 0.7 us | typical | 21,784 | 26.1 min |
| column_read | generator, decoder, critical column, 15 column loads, gate-level sequencer | slow at -40 and 85 C | 4,520 and 4,262 | 8.4 and 4.7 min |

## 6. Use

`signoff` is a tool that the project needs: it runs every bench at its
corners and judges each figure against the specification's limits in
signoff/bomreadguard.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

On a fresh machine, two commands cover the main job and the tests:

```
make demo     # the whole macro writes and reads both patterns at typical, printing each word read
.ci/run       # installs pytest, builds, runs pytest and `signoff run` on each configuration
```

`make sim BENCH=column_read CORNER=slow` runs one bench at one corner.
`make test` is the test command that .ci/run calls.

`make test` (pytest, the whole `signoff run`, and the waveform review) took
31 minutes of wall time on this machine with 8 cores, of which macro_wakeup
and macro_rw, run side by side, take about 26. The benches add up to about
95 CPU minutes, so two cores need near 50 minutes.

## 7. Documents

| file | content |
|---|---|
| doc/design_review.rst | findings against the plan and the test or run that covers each |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/trim_record.rst | read and write margin of every trim code on the typical die |
| signoff/pending | rows and parts not met or not built yet, with their reasons |
