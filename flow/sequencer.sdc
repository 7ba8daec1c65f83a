# ------------------------------------------------------------------------
# sequencer.sdc  constraints of the macro's sequencer
# ------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clocks
# The datasheet allows a CLK high time of 0.60 to 0.65 ns. The waveform takes
# 0.60, the shortest half step from a rising edge to a falling one. Paths
# launched at the falling edge are timed only against falling-edge
# references below, so no half step from a falling edge is left to the low time.
create_clock -name clk -period 1.25 -waveform {0 0.60} [get_ports clk]
set_clock_uncertainty -setup 0.02 [all_clocks]
set_clock_uncertainty -hold  0.01 [all_clocks]

# The wake-up clock is CLK through wake_gate while READY is low. A
# combinational clock on the gate's output keeps the timer from tracing its
# latency through the READY flop.
create_generated_clock -name wake_clk -source [get_ports clk] -combinational \
    [get_pins wake_gate/X]

# The sense clock is the NOR of CLK and two counter bits, so it rises at the
# falling CLK edge in step 1 only.
create_generated_clock -name sense_clk -source [get_ports clk] -combinational -invert \
    [get_pins sense_gate/Y]

# The write latch opens on the rising edge that returns the counter to idle
# and closes on the launching edge, both through the counter's flops. The
# edges 1 3 5 give that pair of rising edges a step apart, which is the
# shortest cycle that the counter allows.
create_generated_clock -name write_open -source [get_ports clk] -edges {1 3 5} \
    [get_pins {write$_DLATCH_P_/GATE}]

# ---------------------------------------------------------------- clock gates
# A generated clock on a gate's output hides the gate's own gating check, so
# the counter bits into the sense NOR3 get data checks against CLK. They must
# settle before CLK falls, or SAE leaves late, and must not move before CLK
# rises. A data check compares the launch with the edge before it, so the
# multicycles move setup to the falling edge after the launch and hold to the
# launching edge itself. OpenSTA warns that these pins are no endpoints while
# reading the multicycles, and applies them to the data checks all the same.
foreach enable {B C} {
    set_data_check -fall_from [get_pins sense_gate/A] -to [get_pins sense_gate/$enable] -setup 0
    set_data_check -rise_from [get_pins sense_gate/A] -to [get_pins sense_gate/$enable] -hold 0
}
set_multicycle_path -setup  1 -to [get_pins {sense_gate/B sense_gate/C}]
set_multicycle_path -hold  -1 -to [get_pins {sense_gate/B sense_gate/C}]

# READY must settle before CLK rises. It rises just after a wake-up clock
# edge, so it cuts that pulse short, and it has no hold check against the
# falling edge. The cut pulse still lasts the READY flop's own
# clock-to-output and two gates, and READY can only fall again through reset.
set_data_check -rise_from [get_pins wake_gate/A] -to [get_pins wake_gate/B] -setup 0
set_multicycle_path -setup  1 -to [get_pins wake_gate/B]

# ---------------------------------------------------------------- drive and load
# Every phase drives one kit buffer in the periphery (3.5 fF) over a short
# wire, and READY a macro pin.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- inputs
# CS and WE come from the user's registers on CLK. Their setup leaves the
# launch decode about half the step. CS may change 0.10 ns after CLK, less
# than a kit flop's own clock-to-output at fast. WE passes the write latch,
# which stays open until the launching edge has moved the counter, so WE must
# be held for the counter's clock-to-output and the idle decode. That took
# 0.34 to 0.50 ns at slow in trial runs, as the timing repair moved the
# counter's loads, so WE is held for 0.60 ns.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.65 [get_ports {cs we}]
set_input_delay {*}$outside -min 0.10 [get_ports cs]
set_input_delay {*}$outside -min 0.60 [get_ports we]

# RST_N and PD are asynchronous. The bound lets every flop leave reset within
# one step of the others. A release that misses an edge costs the wake-up
# count one cycle, while the counter holds at idle until READY. The input
# delay of zero only gives the ports a clock, so that no input is left
# unconstrained, and the bound below replaces its setup check.
set_input_delay 0 -clock clk [get_ports {rst_n pd}]
set_max_delay 1.25 -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

# ---------------------------------------------------------------- outputs
# Each periphery buffer takes about 0.25 ns at slow to drive its phase line,
# and the line must switch within the step. The phases' order against the
# wordline and the bitlines is held in the transistor benches.
set_output_delay {*}$outside -max 0.25 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]

# The sense flop launches SAE, and the read's WLEN_N through the phase NAND,
# at the falling CLK edge in step 1. Both are timed from that falling edge to
# the next one, and their order against the wordline is held in the
# transistor benches. Their paths from the counter and the write latch (the
# wordline's opening, and the sense flop's clear at step 4) keep the
# rising-edge reference alone.
set_output_delay {*}$outside -clock_fall -add_delay -max 0.25 [get_ports {sae wlen_n}]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.00 [get_ports {sae wlen_n}]
set_false_path -from [get_clocks sense_clk] -rise_to [get_clocks clk]
set_false_path -from [get_clocks {clk write_open}] -fall_to [get_clocks clk] -through [get_ports {sae wlen_n}]

# The sense flop is cleared before its one clock edge in step 1, so SAE only
# rises at the sense clock. A fall launched by that clock is no path.
set_false_path -from [get_clocks sense_clk] -fall_through [get_pins {sae$_DFF_PN0_/Q}]

# ---------------------------------------------------------------- sense flop clear
# s3 releases the sense flop's clear at the launching edge, and the sense
# clock first rises at the falling edge of the following step, a step and a
# half later.
set_multicycle_path -setup 2 -from [get_cells {s3$_DFF_PN0_}] -to [get_pins {sae$_DFF_PN0_/RESET_B}]
set_multicycle_path -hold  1 -from [get_cells {s3$_DFF_PN0_}] -to [get_pins {sae$_DFF_PN0_/RESET_B}]

# ---------------------------------------------------------------- write flag
# The write flag changes only at idle. Every term that uses it (WDEN, the
# write term of WLEN_N, and the sense flop, clocked only in step 1) is held
# by s2, which rises one step after the launching edge. Paths from the latch
# therefore have two steps from its opening.
set_multicycle_path -setup 2 -through [get_pins {write$_DLATCH_P_/Q}]
set_multicycle_path -hold  1 -through [get_pins {write$_DLATCH_P_/Q}]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
