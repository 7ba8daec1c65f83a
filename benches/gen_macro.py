#!/usr/bin/env python3
# ------------------------------------------------------------------------
# gen_macro.py  writes the whole-macro benches
# ------------------------------------------------------------------------
"""Types out the stimulus, checks and probes of the whole-macro decks.

The decks are regular (one PWL per pin, one measure per bit), so they are
written by this script and committed beside it. Run `make benches` after a
change here.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

PERIOD = 1.25          # ns, 800 MHz
EDGE = 0.05            # ns, every bench edge
FIRST_EDGE = 0.625     # ns, 50% point of the first rising clock edge
RESET_RELEASE = 2.0    # ns
FIRST_LAUNCH = 12      # clock edge of the first request, after READY
STEPS = 8              # clock periods a macro cycle
SETUP = 2.5            # ns, A, D and WE change this long before their launching edge
CS_SETUP = 0.625       # ns, CS rises after the edge before the launching one
SAMPLE = 7.5           # ns after the launching edge, Q is read back
CLK_HIGH_MIN = 0.60    # ns, datasheet range of the CLK high time
CLK_HIGH_MAX = 0.65    # ns
PIN_OHMS = 100
# A storage node of the extracted column, inside bomreadguard_core. signoff
# renames the probes of a drawn leaf only where the deck itself places it.
STORAGE = "xcell{row}_q"
TSTEP = 0.01          # ns, the transient's print step, also the grid of linearize
MAX_STEP = "50p"       # every whole-macro deck
WORDS = 16
BITS = 16
# column_read and the single-read bench read an interior row, whose wordline
# carries the most wiring in the drawn column (tests/test_array_loads.py)
READ_ROW = 14
READ_OPENS = 0.0       # ns after the launching edge, where a read's wordline starts to open


def checkerboard(word, bit):
    return (word + bit) % 2


def launch_time(cycle):
    return FIRST_EDGE + PERIOD * (FIRST_LAUNCH + STEPS * cycle)


def pwl(name, node, points):
    """A PWL source with EDGE-long steps between the given (time, level) points."""
    text = [f"0 {points[0][1]}"]
    level = points[0][1]
    for time, value in points[1:]:
        if value == level:
            continue
        text.append(f"{time:.4f}n {level}")
        text.append(f"{time + EDGE:.4f}n {value}")
        level = value
    body = " ".join(text)
    return f"v{name} {node}_src 0 pwl({body})\nr{name} {node}_src {node} {PIN_OHMS}\n"


def level(bit):
    return "{vdd}" if bit else "0"


def stimulus(cycles, high=PERIOD / 2):
    """Pin sources for a list of (write, word, data) cycles, CLK high for `high` ns."""
    starts = [launch_time(index) - SETUP for index in range(len(cycles))]
    last = launch_time(len(cycles) - 1)
    lines = []
    lines.append(f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4f}n {EDGE}n {EDGE}n "
                 f"{high - EDGE:.4f}n {PERIOD}n)\nrclk clk_src clk 50\n")
    lines.append(pwl("rst", "rst_n", [(0, "0"), (RESET_RELEASE, "{vdd}")]))
    # CS is sampled at every idle edge, so it rises half a period before the
    # first launching edge; it then stays high through back-to-back cycles.
    lines.append(pwl("cs", "cs", [(0, "0"), (launch_time(0) - CS_SETUP, "{vdd}"), (last + SETUP, "0")]))
    lines.append(pwl("we", "we", [(0, "0")] + [(start, level(write)) for start, (write, _, _) in zip(starts, cycles)]))
    for bit in range(4):
        points = [(0, "0")] + [(start, level(word >> bit & 1)) for start, (_, word, _) in zip(starts, cycles)]
        lines.append(pwl(f"a{bit}", f"a{bit}", points))
    for bit in range(BITS):
        points = [(0, "0")] + [(start, level(data[bit])) for start, (_, _, data) in zip(starts, cycles)]
        lines.append(pwl(f"d{bit}", f"d{bit}", points))
    return "".join(lines)


def grid(time):
    """Index of a time on the linearized grid."""
    return round(time / TSTEP)


def checks(cycles):
    """Each bit of every read, compared on the linearized grid, and each word printed."""
    tally = []
    for index, (write, word, data) in enumerate(cycles):
        if write:
            continue
        at = grid(launch_time(index) + SAMPLE)
        for bit in range(BITS):
            compare = "gt" if data[bit] else "lt"
            tally.append(f"let bits = bits + (v(q{bit})[{at}] {compare} half)")
        value = " + ".join(f"{1 << bit}*(v(q{bit})[{at}] gt half)" for bit in range(BITS))
        expected = sum(data[bit] << bit for bit in range(BITS))
        tally.append(f"let word = {value}")
        tally.append(f'echo "read cycle {index} word {word}: $&word expected {expected}"')
    return tally


def expected_reads(cycles):
    written = {}
    reads = []
    for write, word, data in cycles:
        if write:
            written[word] = data
        else:
            if written.get(word) != data:
                raise ValueError(f"read of word {word} expects data that was never written")
            reads.append(word)
    return reads


PROBES = ["v(clk)", "v(ready)", "v(xmacro.xperiphery.vwl)", "v(vddp)", "v(xmacro.sae)", "v(xmacro.pre_n)",
          "v(xmacro.wden)", "v(xmacro.latch)", "v(xmacro.xcol0.bl)", "v(xmacro.xcol0.blb)",
          "v(xmacro.xcol15.bl)", "v(xmacro.xcol15.blb)"] + [f"v(xmacro.wl{row})" for row in range(WORDS)]

HEADER = """{title}
* ------------------------------------------------------------------------
* Generated by benches/gen_macro.py. Edit the generator, not this deck.
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice
.include cells/periphery.spice
.include cells/bomreadguard_core.spice
.include {include}

* ---------------------------------------------------------------- supply
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.5
.csparam half = {{vdd/2}}
.csparam supply = {{vdd}}

* ---------------------------------------------------------------- macro
xmacro a0 a1 a2 a3
+ {pins_d}
+ {pins_q}
+ trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden vdd vddp 0 bomreadguard_core
xsequencer clk rst_n pd cs we seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden ready vddp 0 {sequencer}
xbias ibias_src bias_source
vbias ibias_src ibias 0
xtrim trim0 trim1 trim2 trim_pins
"""


def header(title, sequencer, include):
    text = HEADER.format(title=title, include=include, sequencer=sequencer,
                         pins_d=" ".join(f"d{bit}" for bit in range(BITS)),
                         pins_q=" ".join(f"q{bit}" for bit in range(BITS)))
    text += "\n* ---------------------------------------------------------------- loads\n"
    text += "".join(f"cq{bit} q{bit} 0 10f\n" for bit in range(BITS))
    return text


def pin(name, node, value):
    return f"v{name} {node}_src 0 {value}\nr{name} {node}_src {node} {PIN_OHMS}\n"


def transient(stop, max_step=MAX_STEP):
    """The transient at the whole-macro maximum step, with its cost in the log."""
    return (f"tran {TSTEP}n {stop:.4f}n 0 {max_step}\n"
            "let points = length(time)\n"
            'echo "timepoints = $&points"\n'
            "rusage time\n")


RELTOL = """* The whole-macro decks and the access bench relax reltol to ngspice's
* default of 1e-3, which halves their CPU time. In two paired access runs at
* slow it read the access 18 and 26 ps later and the split at SAE 15 mV
* smaller than 1e-4 did. The cell and block benches keep 1e-4.
* KLU replaces ngspice's default Sparse 1.3 solver: with PD high the array's
* supply floats on its switch, and Sparse 1.3 took more than ten times as
* long over the first 60 ns of macro_wakeup (design note 4.10).
.option reltol=1e-3 klu
"""


def function_deck(title, cycles, sequencer, include, wave=None, extra_control=""):
    """A deck that runs a list of cycles and counts the bits read correctly."""
    expected_reads(cycles)
    tally = checks(cycles)
    stop = launch_time(len(cycles) - 1) + STEPS * PERIOD
    saves = [f"v(q{bit})" for bit in range(BITS)] + PROBES
    text = header(title, sequencer, include)
    text += pin("pd", "pd", "0")
    text += "\n* ---------------------------------------------------------------- stimulus\n"
    text += stimulus(cycles)
    text += f"""
.save {" ".join(saves)} v(vdd) i(vsupply) i(vbias) v(ibias)
{RELTOL}
.control
{transient(stop)}"""
    if wave:
        text += f"wrdata {wave} {' '.join(PROBES)} v(q0) v(q15)\n"
    text += f"""
* read checks on a uniform grid
linearize {" ".join(f"v(q{bit})" for bit in range(BITS))} v(vdd) v(ibias) i(vsupply) i(vbias)
let bits = 0
{chr(10).join(tally)}
echo "bits_correct = $&bits"
{extra_control}.endc
.end
"""
    return text


def word_bits(value):
    return [value >> bit & 1 for bit in range(BITS)]


def power_deck():
    """Alternating writes and reads, average power over six macro cycles.

    The data is the one that changes most. Four cycles before the window set
    words 5, 10 and 0 to the complement of what the window writes into them
    and leave Q at 0xAAAA. In the window every write flips all sixteen cells
    of its word and every read turns all sixteen Q bits, and the address
    changes in every cycle.
    """
    even, odd = 0xAAAA, 0x5555
    setup = [(1, 5, word_bits(even)), (1, 10, word_bits(odd)), (1, 0, word_bits(even)),
             (0, 0, word_bits(even))]
    measured = []
    for word, value in ((5, odd), (10, even), (0, odd)):
        measured += [(1, word, word_bits(value)), (0, word, word_bits(value))]
    cycles = setup + measured
    start, stop = len(setup), len(cycles)
    window = f"[{grid(launch_time(start))},{grid(launch_time(stop)) - 1}]"
    control = (f"let supply_power = -v(vdd) * i(vsupply)\n"
               f"let bias_power = v(ibias) * i(vbias)\n"
               f"let power = (mean(supply_power{window}) + mean(bias_power{window})) * 1e6\n"
               "echo \"power_uw = $&power\"\n")
    return function_deck("macro_power: alternating writes and reads at 100 MHz, gate-level sequencer",
                         cycles, "sequencer_fastwake", "build/gl/sequencer_fastwake.spice", extra_control=control)


def leakage_deck():
    """Standby with PD high, cells set by .ic, current of VDD, IBIAS and the held-high pins."""
    idle = 30.0
    window = 5.0
    text = header("macro_leakage: standby current with PD high, gate-level sequencer",
                  "sequencer_fastwake", "build/gl/sequencer_fastwake.spice")
    text += "\n* ---------------------------------------------------------------- standby pins\n"
    text += pin("pd", "pd", "{vdd}") + pin("rst", "rst_n", "0") + pin("clk", "clk", "0")
    text += pin("cs", "cs", "0") + pin("we", "we", "0")
    text += "* A and D held high, so their current from the user's drivers is counted\n"
    pins = [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
    text += "".join(pin(name, name, "{vdd}") for name in pins)
    text += """
* ---------------------------------------------------------------- cell states
* The one place where a state comes from the operating point: nothing can be
* written with PD high, so one storage node of each cell is set by .ic
* (without uic) to a checkerboard.
"""
    for column in range(BITS):
        for row in range(WORDS):
            value = "{vdd}" if checkerboard(row, column) else "0"
            text += f".ic v(xmacro.xcol{column}.{STORAGE.format(row=row)})={value}\n"
    span = f"[{grid(idle - window)},{grid(idle)}]"
    states = []
    for column in range(BITS):
        for row in range(WORDS):
            compare = "gt" if checkerboard(row, column) else "lt"
            states.append(f"let kept = kept + (v(xmacro.xcol{column}.{STORAGE.format(row=row)})[last] {compare} half)")
    pin_sum = " + ".join(f"mean(i(v{name}){span})" for name in pins)
    text += f"""
.save i(vsupply) i(vbias) {" ".join(f"i(v{name})" for name in pins)}
+ {" ".join(f"v(xmacro.xcol{column}.{STORAGE.format(row=row)})" for column in range(BITS) for row in range(WORDS))}

{RELTOL}
.control
{transient(idle)}linearize
let last = length(time) - 1
let kept = 0
{chr(10).join(states)}
let pins_na = -({pin_sum}) * 1e9
let total_na = (-mean(i(vsupply){span}) + mean(i(vbias){span})) * 1e9 + pins_na
let per_bit = total_na / {WORDS * BITS}
echo "leakage_per_bit_na = $&per_bit"
echo "pin_current_na = $&pins_na"
echo "cells_in_set_state = $&kept"
.endc
.end
"""
    return text


COLUMN_LOAD = """
* ---------------------------------------------------------------- other columns
* One of the 15 other columns as the read row and the phase lines see it: its
* cell on the open row, precharge, sense amplifier and write driver, with the
* drawn column's wiring (benches/lib/array_loads.spice). The access devices
* of the 15 closed cells load each bitline as one device of 15 fingers with
* their drain junctions.
.subckt column_load wl pre_n sae wden latch d q vdd vddp vss
xcell      bl blb wl vdd vss bitcell
xprecharge bl blb pre_n vdd precharge
xsense     bl blb sae q vddp vss sense_amp
xwrite     d latch wden bl blb vddp vdd vss write_driver
xclosed    bl  vss vss vss sg13_lv_nmos w=4.5u l=0.13u ng=15 ad=0.855p pd=10.2u as=0.844p ps=10.65u
xclosedb   blb vss vss vss sg13_lv_nmos w=4.5u l=0.13u ng=15 ad=0.855p pd=10.2u as=0.844p ps=10.65u
cw_wl      wl     vss {c_wl_inner}
cw_bl      bl     vss {c_bl_wire}
cw_blb     blb    vss {c_blb_wire}
cw_pre     pre_n  vss {c_pre_column}
cw_sae     sae    vss {c_sae_column}
cw_wden    wden   vss {c_wden_column}
cw_latch   latch  vss {c_latch_column}
cq         q      vss 10f
.ends column_load
"""


def crossing(vector, start, stop, rising, level="half"):
    """Grid index where a vector that crosses a level once in [start, stop] does so."""
    compare = "lt" if rising else "gt"
    # ngspice has no sum(), so the count is the mean over the window times its length
    return f"({start} + mean({vector}[{start},{stop}] {compare} {level}) * {stop - start + 1})"


def column_read_deck():
    """Critical column read at the end of both the wordline and SAE, gate-level sequencer.

    The first read comes from an idle rail. Ten back-to-back accesses follow,
    which bring the rail to the bottom of its sag, and the access is timed on
    the two reads after them (Q rising, then falling), with CLK high for the
    longest time that the datasheet allows.
    """
    global TSTEP
    saved, TSTEP = TSTEP, 0.002
    word = READ_ROW
    zero, one = [0] * BITS, [1] * BITS
    cycles = [(0, word, zero)]
    for index in range(5):
        data = one if index % 2 == 0 else zero
        cycles += [(1, word, data), (0, word, data)]
    cycles += [(1, word, zero), (0, word, zero)]
    idle_read, rise_read, fall_read = 0, 10, 12
    stop = launch_time(len(cycles) - 1) + STEPS * PERIOD
    wordlines = " ".join(f"wl{row}" for row in range(WORDS))
    text = f"""column_read: access time of the critical column, gate-level sequencer
* ------------------------------------------------------------------------
* Generated by benches/gen_macro.py. Edit the generator, not this deck.
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice
.include cells/periphery.spice
.include build/gl/sequencer_fastwake.spice
{COLUMN_LOAD}
* ---------------------------------------------------------------- supply
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.5
.csparam half = {{vdd/2}}

* ---------------------------------------------------------------- macro slice
xperiphery a0 a1 a2 a3 trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden
+ {wordlines}
+ latch pre_n sae wden rwl rbl vdd vddp 0 periphery
xreplica rwl pre_n rbl vdd 0 replica_column
xsequencer clk rst_n pd cs we seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden ready vddp 0 sequencer_fastwake
xcritical {wordlines} pre_n sae wden latch d15 q15 vdd vddp 0 column
cq15 q15 0 10f
"""
    for column in range(BITS - 1):
        text += f"xload{column} wl{word} pre_n sae wden latch d15 q{column} vdd vddp 0 column_load\n"
    text += ("* the 15 other columns on every closed row: two access gates and the drawn\n"
             "* column's wiring, while the read row's gates are simulated in column_load\n")
    for row in range(WORDS):
        if row == word:
            continue
        wire = "c_wl_edge" if row in (0, WORDS - 1) else "c_wl_inner"
        text += f"cw_wl{row} wl{row} 0 {{15 * ({wire} + c_wl_gates)}}\n"
    text += f"""xbias ibias_src bias_source
vbias ibias_src ibias 0
xtrim trim0 trim1 trim2 trim_pins
"""
    text += pin("pd", "pd", "0")
    text += """
* ---------------------------------------------------------------- cell states
* The first read comes before any write, so the cells start from the
* operating point with one storage node set by .ic (without uic): the read
* word holds 0 in every column, the other words alternate.
"""
    for row in range(WORDS):
        value = "0" if row == word or row % 2 else "{vdd}"
        text += f".ic v(xcritical.xcell{row}.q)={value}\n"
    for column in range(BITS - 1):
        text += f".ic v(xload{column}.xcell.q)=0\n"
    text += "\n* ---------------------------------------------------------------- stimulus\n"
    stim = stimulus(cycles, high=CLK_HIGH_MAX)
    # the slice has one data pin, d15, shared by the critical column and the loads
    keep = []
    for line in stim.splitlines(keepends=True):
        if line.startswith(("vd", "rd")) and not line.startswith(("vd15 ", "rd15 ")):
            continue
        keep.append(line)
    text += "".join(keep)
    rail = "v(xperiphery.vwl)"
    probes = (["v(clk)", "v(q15)", "v(sae)", "v(rbl)", "v(rwl)", "v(xcritical.bl)", "v(xcritical.blb)", rail]
              + [f"v(wl{row})" for row in range(WORDS)])
    reads = [index for index, (write, _, _) in enumerate(cycles) if not write]
    first, last = grid(launch_time(reads[0])), grid(launch_time(reads[-1]) + STEPS * PERIOD) - 1

    def window(cycle, begin, end):
        return grid(launch_time(cycle) + begin), grid(launch_time(cycle) + end)

    def sense_lines(cycle, name):
        # SAE and the wordline's 50% point (half of the rail) in one read
        # The wordline closes soon after SAE, so its window ends at SAE.
        sae_a, sae_b = window(cycle, READ_OPENS + 0.2, 4.0)
        wl_a, _ = window(cycle, READ_OPENS, 0)
        return (f"let sense = {crossing('v(sae)', sae_a, sae_b, True)}\n"
                f"let opened = {wl_a} + mean(wordline[{wl_a},$&sense] lt 0) * (sense - {wl_a} + 1)\n"
                f"let split_{name} = abs(v(xcritical.bl)[sense] - v(xcritical.blb)[sense]) * 1000\n"
                f"let gap_{name} = (sense - opened) * {TSTEP}\n"
                f"let rail_{name} = {rail}[sense]\n")

    rise_a, rise_c = window(rise_read, -0.3, 0.3)
    _, rise_q = window(rise_read, -0.3, SAMPLE)
    fall_a, fall_c = window(fall_read, -0.3, 0.3)
    _, fall_q = window(fall_read, -0.3, SAMPLE)
    unselected = "\n".join(f"let level = vecmax(v(wl{row})[{first},{last}])\nlet highest = highest + (level - highest) * (level gt highest)"
                            for row in range(WORDS) if row != word)
    wave_a, wave_b = window(rise_read, -0.5, SAMPLE)
    wave = {"clk": "v(clk)", "wordline": f"v(wl{word})", "vwl": rail, "bl": "v(xcritical.bl)",
            "blb": "v(xcritical.blb)", "sae": "v(sae)", "q15": "v(q15)"}
    wave_slices = "\n".join(f"let wave_{name} = {vector}[{wave_a},{wave_b}]" for name, vector in wave.items())
    wave_copies = "\n".join(f"let {name} = {{$wave_plot}}.wave_{name}" for name in wave)
    checks_q = []
    for index in reads:
        at = grid(launch_time(index) + SAMPLE)
        compare = "gt" if cycles[index][2][0] else "lt"
        checks_q.append(f"let bits = bits + (v(q15)[{at}] {compare} half)")
    text += f"""
.save {" ".join(probes)}
{RELTOL}
.control
{transient(stop)}linearize {" ".join(probes)}

* access: launching clock edge to Q, rising then falling, at the bottom of the sag
let clock_rise = {crossing("v(clk)", rise_a, rise_c, True)}
let q_rise = {crossing("v(q15)", rise_a, rise_q, True)}
let clock_fall = {crossing("v(clk)", fall_a, fall_c, True)}
let q_fall = {crossing("v(q15)", fall_a, fall_q, False)}
let rise_ns = (q_rise - clock_rise) * {TSTEP}
let fall_ns = (q_fall - clock_fall) * {TSTEP}
let access = rise_ns + (fall_ns - rise_ns) * (fall_ns gt rise_ns)
echo "t_access_ns = $&access"
echo "t_access_rise_ns = $&rise_ns"
echo "t_access_fall_ns = $&fall_ns"

* bitline split and wordline-to-SAE time, idle rail against the sag
let wordline = v(wl{word}) - 0.5 * {rail}
{sense_lines(idle_read, "idle")}{sense_lines(rise_read, "rise")}let path_wl = (opened - clock_rise) * {TSTEP}
let path_trip = ({crossing("v(rbl)", *window(rise_read, READ_OPENS + 0.2, 4.0), False)} - clock_rise) * {TSTEP}
let path_sae = (sense - clock_rise) * {TSTEP}
let replica = v(rwl) - 0.5 * {rail}
let replica_opened = {window(rise_read, READ_OPENS, 0)[0]} + mean(replica[{window(rise_read, READ_OPENS, 0)[0]},$&sense] lt 0) * (sense - {window(rise_read, READ_OPENS, 0)[0]} + 1)
let path_replica = (replica_opened - clock_rise) * {TSTEP}
echo "path from the launching edge: wordline 50% at $&path_wl ns, replica row 50% at $&path_replica ns, replica bitline 50% at $&path_trip ns, SAE 50% at $&path_sae ns, Q 50% at $&rise_ns ns"
{sense_lines(fall_read, "fall")}
let gap = gap_rise + (gap_fall - gap_rise) * (gap_fall lt gap_rise)
let split = split_rise + (split_fall - split_rise) * (split_fall lt split_rise)
let ratio = split_fall / split_idle
let sag_mv = (rail_idle - rail_fall) * 1000
echo "t_wl_to_sae_ns = $&gap"
echo "bl_split_mv = $&split"
echo "bl_split_idle_mv = $&split_idle"
echo "split_sag_ratio = $&ratio"
echo "rail_sag_mv = $&sag_mv"
let rail_low_mv = (rail_idle - vecmin({rail}[{first},{last}])) * 1000
echo "rail at SAE $&rail_idle V idle, $&rail_rise V and $&rail_fall V after the back-to-back accesses"
echo "gaps $&gap_idle ns idle, $&gap_rise ns and $&gap_fall ns after them"
echo "rail_low_mv = $&rail_low_mv"

* unselected wordlines during the reads
let highest = 0
{unselected}
let highest_mv = highest * 1000
echo "wl_unselected_max_mv = $&highest_mv"

let bits = 0
{chr(10).join(checks_q)}
echo "bits_correct = $&bits"

* ---------------------------------------------------------------- read waveform
* The timed read (Q rising) for the datasheet, time from its launching edge
let wave_time = (time[{wave_a},{wave_b}] - time[clock_rise])
{wave_slices}
set wave_plot = $curplot
setplot new
let time = {{$wave_plot}}.wave_time
{wave_copies}
setscale time
set wr_singlescale
set wr_vecnames
wrdata column_read_wave.txt {" ".join(wave)}
.endc
.end
"""
    TSTEP = saved
    return text


WAKE_CYCLES = 512      # the product's wake-up count, rtl/sequencer.sv
WAKE_PD_FALL = 5.0     # ns
WAKE_RESET = 25.0      # ns, RST_N released 20 ns after PD falls (datasheet rule)
WAKE_IGNORED_EDGE = 240  # clock edge of a write request made while READY is low
WAKE_WORD = 3
WAKE_MAX_STEP = "200p"  # the 0.6 us wait holds no switching but the clock pin


def wakeup_deck():
    """The product's 512-cycle wake-up count through d_cosim: PD falls, reset, READY, read, write, read."""
    def edge_time(index):
        return FIRST_EDGE + PERIOD * index
    first_count = int((WAKE_RESET - FIRST_EDGE) / PERIOD) + 1
    ready_edge = first_count + WAKE_CYCLES - 1
    first_launch = ready_edge + 5
    stored = [checkerboard(WAKE_WORD, bit) for bit in range(BITS)]
    inverse = [1 - bit for bit in stored]
    # (write, data expected or written, launching edge)
    cycles = [(0, stored, first_launch), (1, inverse, first_launch + STEPS), (0, inverse, first_launch + 2 * STEPS)]
    ignored = edge_time(WAKE_IGNORED_EDGE)
    starts = [edge_time(index) - SETUP for _, _, index in cycles]
    stop = edge_time(cycles[-1][2]) + STEPS * PERIOD
    pins_d = " ".join(f"d{bit}" for bit in range(BITS))
    pins_q = " ".join(f"q{bit}" for bit in range(BITS))
    text = f"""macro_wakeup: PD falls, reset, READY after the product's wake-up count, read, write, read
* ------------------------------------------------------------------------
* Generated by benches/gen_macro.py. Edit the generator, not this deck.
* ------------------------------------------------------------------------
* The sequencer's RTL with the product's count of {WAKE_CYCLES} clock cycles after
* reset. A write request made while READY is low must be ignored: word {WAKE_WORD}
* still holds the pattern set by .ic when it is first read.
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice
.include cells/periphery.spice
.include cells/bomreadguard_core.spice
.include benches/lib/sequencer_rtl.spice

* ---------------------------------------------------------------- supply
vsupply vdd_src 0 {{vdd}}
rsupply vdd_src vdd 0.5
.csparam half = {{vdd/2}}

* ---------------------------------------------------------------- macro
xmacro a0 a1 a2 a3
+ {pins_d}
+ {pins_q}
+ trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden vdd vddp 0 bomreadguard_core
xsequencer clk rst_n pd cs we seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden ready vddp 0 sequencer_rtl
xbias ibias_src bias_source
vbias ibias_src ibias 0
xtrim trim0 trim1 trim2 trim_pins

* ---------------------------------------------------------------- loads
"""
    text += "".join(f"cq{bit} q{bit} 0 10f\n" for bit in range(BITS))
    text += "\n* ---------------------------------------------------------------- stimulus\n"
    text += (f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4f}n {EDGE}n {EDGE}n "
             f"{PERIOD / 2 - EDGE:.4f}n {PERIOD}n)\nrclk clk_src clk 50\n")
    text += pwl("pd", "pd", [(0, "{vdd}"), (WAKE_PD_FALL, "0")])
    text += pwl("rst", "rst_n", [(0, "0"), (WAKE_RESET, "{vdd}")])
    text += pwl("cs", "cs", [(0, "0"), (ignored - CS_SETUP, "{vdd}"), (ignored + SETUP, "0"),
                             (edge_time(first_launch) - CS_SETUP, "{vdd}"), (starts[-1] + 2 * SETUP, "0")])
    text += pwl("we", "we", [(0, "0"), (ignored - SETUP, "{vdd}"), (ignored + SETUP, "0")]
                + [(start, level(write)) for start, (write, _, _) in zip(starts, cycles)])
    for bit in range(4):
        text += pwl(f"a{bit}", f"a{bit}", [(0, "0"), (ignored - SETUP, level(WAKE_WORD >> bit & 1))])
    for bit in range(BITS):
        text += pwl(f"d{bit}", f"d{bit}", [(0, "0"), (ignored - SETUP, level(inverse[bit]))])
    text += """
* ---------------------------------------------------------------- cell states
* PD is high from the start, so the array's states come from the operating
* point: one storage node of each cell is set by .ic (without uic) to a
* checkerboard.
"""
    for column in range(BITS):
        for row in range(WORDS):
            value = "{vdd}" if checkerboard(row, column) else "0"
            text += f".ic v(xmacro.xcol{column}.{STORAGE.format(row=row)})={value}\n"
    tally = []
    for index, (write, data, launch) in enumerate(cycles):
        if write:
            continue
        at = grid(edge_time(launch) + SAMPLE)
        for bit in range(BITS):
            tally.append(f"let bits = bits + (v(q{bit})[{at}] {'gt' if data[bit] else 'lt'} half)")
        value = " + ".join(f"{1 << bit}*(v(q{bit})[{at}] gt half)" for bit in range(BITS))
        expected = sum(data[bit] << bit for bit in range(BITS))
        tally.append(f"let word = {value}")
        tally.append(f'echo "read cycle {index} word {WAKE_WORD}: $&word expected {expected}"')
    probes = ["v(clk)", "v(pd)", "v(rst_n)", "v(ready)", "v(xmacro.xperiphery.vwl)", "v(vddp)",
              "v(xmacro.sae)", f"v(xmacro.wl{WAKE_WORD})"]
    quiet = grid(edge_time(first_launch) - 1.0)
    text += f"""
.save {" ".join(f"v(q{bit})" for bit in range(BITS))} {" ".join(probes)}
{RELTOL}
* The run starts in standby with VDDP floating on the switch. At sf, -40 C
* KLU found no operating point with ngspice's default gmin of 1e-12 S (a
* singular matrix at floating nodes); with 1e-14 S it found one (design
* note 4.10).
.option gmin=1e-14
.control
{transient(stop, WAKE_MAX_STEP)}wrdata macro_wakeup_wave.txt {" ".join(probes)}
linearize {" ".join(f"v(q{bit})" for bit in range(BITS))} {" ".join(probes)}

* READY: the wake-up count in time from the release of RST_N
let ready_at = mean(v(ready) lt half) * length(time)
let ready_ns = ready_at * {TSTEP} - {WAKE_RESET}
echo "ready_ns = $&ready_ns"
* last point at which the rail is more than 5 mV from its idle level before the first access
let rail_idle = v(xmacro.xperiphery.vwl)[{quiet}]
let outside = abs(v(xmacro.xperiphery.vwl)[0,{quiet}] - rail_idle) gt 0.005
let settled_at = vecmax(vector({quiet + 1}) * outside)
let settle_ns = settled_at * {TSTEP} - {WAKE_PD_FALL}
echo "rail_settle_ns = $&settle_ns"
let margin_ns = (ready_at - settled_at) * {TSTEP}
echo "ready_margin_ns = $&margin_ns"
let vddp_at_ready = v(vddp)[ready_at]
echo "vddp_at_ready_v = $&vddp_at_ready"
* no wordline may open while READY is low, the ignored request included
let wl_early = vecmax(v(xmacro.wl{WAKE_WORD})[0,ready_at]) * 1000
echo "wl_before_ready_mv = $&wl_early"

let bits = 0
{chr(10).join(tally)}
echo "bits_correct = $&bits"
.endc
.end
"""
    return text


def rw_cycles():
    """Checkerboard into every word, read back, then its inverse."""
    cycles = []
    for invert in (0, 1):
        for word in range(WORDS):
            cycles.append((1, word, [checkerboard(word, bit) ^ invert for bit in range(BITS)]))
        for word in range(WORDS):
            cycles.append((0, word, [checkerboard(word, bit) ^ invert for bit in range(BITS)]))
    return cycles


def short_cycles():
    """Both polarities in the first and last word."""
    cycles = []
    for invert in (0, 1):
        pattern = {word: [checkerboard(word, bit) ^ invert for bit in range(BITS)] for word in (0, WORDS - 1)}
        cycles += [(1, 0, pattern[0]), (1, WORDS - 1, pattern[WORDS - 1])]
        cycles += [(0, 0, pattern[0]), (0, WORDS - 1, pattern[WORDS - 1])]
    return cycles


def main():
    outputs = {
        "macro_rw.sp": function_deck("macro_rw: checkerboard and inverse through every word, RTL sequencer",
                                     rw_cycles(), "sequencer_fastwake_rtl", "benches/lib/sequencer_rtl.spice",
                                     wave="macro_rw_wave.txt"),
        "macro_short.sp": function_deck("macro_short: both polarities in words 0 and 15, RTL sequencer",
                                        short_cycles(), "sequencer_fastwake_rtl", "benches/lib/sequencer_rtl.spice",
                                        wave="macro_short_wave.txt"),
        "macro_power.sp": power_deck(),
        "macro_leakage.sp": leakage_deck(),
        "column_read.sp": column_read_deck(),
        "macro_wakeup.sp": wakeup_deck(),
    }
    for name, text in outputs.items():
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
