# ------------------------------------------------------------------------
# sequencer.sdc  constraints of the macro's sequencer
# ------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clocks
# Every path runs between rising edges. The waveform takes the datasheet's
# shortest CLK high time, 0.60 ns.
create_clock -name clk -period 1.25 -waveform {0 0.60} [get_ports clk]
set_clock_uncertainty -setup 0.02 [all_clocks]
set_clock_uncertainty -hold  0.01 [all_clocks]

# The wake-up clock is CLK through wake_gate while READY is low. A
# combinational clock on the gate's output keeps the timer from tracing its
# latency through the READY flop.
create_generated_clock -name wake_clk -source [get_ports clk] -combinational \
    [get_pins wake_gate/X]

# The write latch opens on the rising edge that returns the counter to idle
# and closes on the launching edge, both through the counter's flops. The
# edges 1 3 5 give that pair of rising edges a step apart, which is the
# shortest cycle that the counter allows.
create_generated_clock -name write_open -source [get_ports clk] -edges {1 3 5} \
    [get_pins {write$_DLATCH_P_/GATE}]

# ---------------------------------------------------------------- gates
# Three gates need their inputs in order at their pins, which only data
# checks see. A data check is taken at the edge that launched its data, so
# each multicycle moves it to the next rising edge.
# OpenSTA warns that these pins are no endpoints while reading the
# multicycles, and applies them to the data checks all the same.

# READY must settle before CLK rises. It rises just after a wake-up clock
# edge, so it cuts that pulse short, and it has no hold check against the
# falling edge. The cut pulse still lasts the READY flop's own
# clock-to-output and two gates, and READY can only fall again through reset.
set_data_check -rise_from [get_pins wake_gate/A] -to [get_pins wake_gate/B] -setup 0
set_multicycle_path -setup  1 -to [get_pins wake_gate/B]

# A read's wordline opens as the s3 flop's Q_N falls at wordline_gate/C on
# the launching edge, the first after the latch opens. The write flag must
# settle before it at both gates that take the flag. A late flag at
# write_hold's output lets a write's wordline open briefly at that edge, and
# at sense_window it leaves SAE_EN, the replica row's read flag, behind the
# read's wordline.
set_data_check -fall_from [get_pins wordline_gate/C] -to [get_pins wordline_gate/B] -setup 0
set_data_check -fall_from [get_pins wordline_gate/C] -to [get_pins sense_window/A] -setup 0
set_multicycle_path -setup  1 -to [get_pins {wordline_gate/B sense_window/A}]

# ---------------------------------------------------------------- drive and load
# Each phase drives one kit gate in the periphery over a short wire, and
# READY a macro pin. SAE_EN also drives the sense timer's two 2.4 um enable
# gates and the read flag's inv_1, about 10 fF at the typical Liberty's
# 1.5 fF a micron of gate width (kit nand2_2 inputs) and 2.9 fF (inv_1 A),
# so its 20 fF leave room for the wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports sae_en]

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
# Each periphery gate takes about 0.25 ns at slow to drive its line, and the
# line must switch within the step. The phases' order against the
# wordline and the bitlines is held in the transistor benches.
set_output_delay {*}$outside -max 0.25 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]

# ---------------------------------------------------------------- write flag
# The write flag changes only at idle. WDEN takes it behind s2, which rises
# a step after the launching edge, so paths from the latch to WDEN have two
# steps from its opening. The flag cannot move WLEN, and it moves SAE_EN
# only at idle, where SAE_EN must lead the read's wordline and not the next
# edge. The data checks above hold the flag settled at both gates before
# s3 rises, so its paths to these two pins are no setup paths.
set_multicycle_path -setup 2 -through [get_pins {write$_DLATCH_P_/Q}] -to [get_ports wden]
set_multicycle_path -hold  1 -through [get_pins {write$_DLATCH_P_/Q}] -to [get_ports wden]
set_false_path -setup -through [get_pins {write$_DLATCH_P_/Q}] -to [get_ports {wlen sae_en}]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
