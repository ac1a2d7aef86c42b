# ============================================================================
# pll_logic.sdc    Clocks, crossings and port budgets of the logic
# ============================================================================

# Times in ps and loads in fF, as the ASAP7 libraries give them.

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name ref -period 4000 [get_ports clk]

# The divided ring is 250 MHz in lock, but the band search counts it at the
# top of band 0, 15.0 GHz at ff (tap 31 of the oscillator bench's table),
# so fb reaches 626 MHz at N = 24. 1500 ps (667 MHz) keeps 6% above that.
create_clock -name fb -period 1500 [get_ports fb]

# The replica's counter runs on the ring's replica through a prescaler of 8,
# and it counts only at the stored band, at s - 4 and s + 4 around a stored
# tap of 8 to 24. The fastest such point of the stored tuning tables is band
# 10 at tap 21 at ff, 8.02 GHz (schematic), or 1.00 GHz after the prescaler.
# 900 ps (1.11 GHz) keeps 10% above that.
create_clock -name rep -period 900 [get_ports rep_clk]

set_clock_uncertainty -setup 40 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# Between ref and fb, run and the counting flag cross through two-flop
# synchronisers, reset_n releases the fb registers while run is low, and the
# count bus is read two reference edges after its last change. Each path
# keeps a bound of one fb period from its launching register, and no hold
# check.
set_max_delay 1500 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_max_delay 1500 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# The replica's counter crosses to and from ref as the divider's does, each
# path bound to one replica period. Its count bus reaches only a plain
# register, taken at the end of the settling wait, long after its last change.
set_max_delay 900 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks rep]
set_max_delay 900 -ignore_clock_latency -from [get_clocks rep] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks rep]
set_false_path -hold -from [get_clocks rep] -to [get_clocks ref]

# The two counters share no path, and fb and rep are never timed together.
set_false_path -from [get_clocks fb] -to [get_clocks rep]
set_false_path -from [get_clocks rep] -to [get_clocks fb]

# rst_n meets the reset synchroniser and standby a two-flop synchroniser.
# Both are asynchronous to ref and keep a bound of one reference period.
set asynchronous_inputs [get_ports {rst_n standby}]
set_input_delay -clock ref 0 $asynchronous_inputs
set_max_delay 4000 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set register_port [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ref -max 800 $register_port
set_input_delay -clock ref -min 0   $register_port

# The PFD's sampler registers win on the falling reference edge.
set_input_delay -clock ref -clock_fall -max 150 [get_ports win]
set_input_delay -clock ref -clock_fall -min 0   [get_ports win]

set_output_delay -clock ref -max 800 [all_outputs]
set_output_delay -clock ref -min 0   [all_outputs]
