# majclk_ctrl: timing constraints (architecture, "Logic"; "Calibration and lock").
# Three clocks, asynchronous to one another. Every crossing is a Gray word or a single-bit level
# into two synchroniser flops, so the crossings get a bounded delay instead of a cut.
# Units: ns, pF (the kit's Liberty).

current_design majclk_ctrl

# ---- clocks ----
# ref: the 50 MHz reference (architecture: 20 ns).
set ref_period 20.0
# fb = f/N: 950 MHz / 12 = 79 MHz in lock, but up to ~125 MHz while a band search runs the free
# ring fast (architecture: 8.3 ns worst). 7.5 ns is 11% over that worst case.
set fb_period 7.5
# clk4 = the prescaler's output, f/4 or f/5 (architecture: 2.8 ns worst, 1.15x the ring's top
# over 4). 2.5 ns is 12% over that worst case.
set clk4_period 2.5

create_clock -name ref  -period $ref_period  [get_ports ref_clk]
create_clock -name fb   -period $fb_period   [get_ports fb]
create_clock -name clk4 -period $clk4_period [get_ports clk4]

# the tree's jitter and the skew left after it: 100 ps on setup, 50 ps on hold
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---- crossings ----
# fb and clk4 drive free-running Gray counters (rtl/gray_count.sv) whose words ref samples through
# two flops; fb samples ref's 3-bit Gray count of the reference watchdog (rtl/ref_watchdog.sv)
# the same way; the watchdog's `lost` crosses fb -> ref into sync2 and, unclocked, to the outputs
# en_pfd and locked. A Gray word stays coherent when its bits' skew is under one period of the
# clock that moves it, so each crossing is bounded by the faster clock's period, counted from the
# launch edge without the trees' latency, and takes no hold check (the receiver is asynchronous).
# No path joins fb and clk4.
# fb -> ref: fb's Gray count and `lost` (and `lost` through to en_pfd and locked)
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
# clk4 -> ref: clk4's 12-bit Gray count, bounded by one clk4 period
set_max_delay $clk4_period -ignore_clock_latency -from [get_clocks clk4] -to [get_clocks ref]
set_false_path -hold -from [get_clocks clk4] -to [get_clocks ref]
# ref -> fb: the watchdog's 3-bit Gray count of ref edges, bounded by one fb period
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# ---- ports (against ref; the register bus and the analog controls live in the ref domain) ----
# Inputs: the bus and the asynchronous flags (rdy, lkd: each enters a sync2 first flop) arrive
# 4 ns (20% of ref) after ref at the latest, and no earlier than 0.5 ns after it.
set data_inputs [get_ports {addr[*] wdata[*] we rdy lkd}]
set_input_delay -max 4.0 -clock ref $data_inputs
set_input_delay -min 0.5 -clock ref $data_inputs
# por_n asserts asynchronously and each domain releases it through its own rst_sync: its delay
# (the same as the bus's) is stated, and no path from it is timed.
set_input_delay -max 4.0 -clock ref [get_ports por_n]
set_input_delay -min 0.5 -clock ref [get_ports por_n]
set_false_path -from [get_ports por_n]
# Outputs: flops in the ref domain (en_pfd and locked: a flop ANDed with fb's `lost`), to the
# analog blocks and the bus master, who take them within 4 ns of the next ref edge's setup.
set_output_delay -max 4.0 -clock ref [all_outputs]
set_output_delay -min 0.0 -clock ref [all_outputs]

# Drive and load at the ports: a mid-size kit buffer drives every input; each output sees 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
