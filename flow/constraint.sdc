# ==============================================================================
# constraint.sdc : reference clock and port timing of the control logic
# ==============================================================================
# Times in ps, loads in fF.

set period      1500
set io_delay    300
set uncertainty 50

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# ref_buf at the highest reference frequency, 667 MHz

create_clock -name ref_buf -period $period [get_ports clk]
set_clock_uncertainty -setup $uncertainty [get_clocks ref_buf]
set_clock_uncertainty -hold  20           [get_clocks ref_buf]
set_clock_transition 40 [get_clocks ref_buf]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# The sampler word comes from the tap-0 domain and the monitor flags from
# the monitor cells, and every bit has its own two-stage synchroniser, so a
# skew between bits is tolerated and only the wire into the first stage is
# bounded. rst_n and ref_lost only clear reset synchronisers asynchronously.

set sampler_word [get_ports {q[*] duty_flag space_flag}]
set async_inputs [get_ports {rst_n ref_lost}]

set_input_delay 0 -clock ref_buf [concat $sampler_word $async_inputs]
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $sampler_word
set_false_path -hold -from $sampler_word
set_false_path -from $async_inputs

# ------------------------------------------------------------------------------
# Synchronous ports
# ------------------------------------------------------------------------------
# Every other input and output is timed against ref_buf, so ports added later
# are covered without an edit.

set timed_apart {}
foreach port [concat $sampler_word $async_inputs] {
  lappend timed_apart [get_name $port]
}
set other_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni $timed_apart} {
    lappend other_inputs $port
  }
}

set_input_delay  $io_delay -clock ref_buf $other_inputs
set_output_delay $io_delay -clock ref_buf [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
