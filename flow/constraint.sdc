current_design pll_ctrl

# Every pattern must match, since a constraint on nothing would pass silently.
proc leaf_pins {args} {
  set pins [get_pins $args]
  if {[llength $pins] == 0} {
    error "constraint.sdc: no pin matches $args"
  }
  return $pins
}

# CLOCKS
set clk_period 10.0
create_clock -name clk_ctl -period $clk_period [get_ports clk_ctl]
create_clock -name fb2 -period $clk_period [get_ports fb2]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# APB
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay -clock clk_ctl -max 2.0 $apb_inputs
set_input_delay -clock clk_ctl -min 0.0 $apb_inputs
set_output_delay -clock clk_ctl -max 2.0 $apb_outputs
set_output_delay -clock clk_ctl -min 0.0 $apb_outputs

# ASYNCHRONOUS INPUTS
# rst_n asserts at once everywhere and is released through ctl_reset and fb2_reset_bridge, or behind locked_ctl.
set_false_path -from [get_ports rst_n]
# The monitor levels are asynchronous and enter through monitor_sync.
set_false_path -from [get_ports {vt_lo vt_hi va_lo va_hi}] -to [leaf_pins monitor_sync.meta*/D]

# STATIC OUTPUTS
# The analog controls and the lock pin are levels, held for many cycles before anything reads them.
set_false_path -to [get_ports {bias_en vco_en div_rst_n hold band[*] mask[*] icp[*] locked}]

# CLK_CTL TO FB2
# The count request enters the fb2 domain through req_meta and req_sync.
set_false_path -from [get_clocks clk_ctl] -to [leaf_pins counter.req_meta*/D]
# The heartbeat enters the fb2 domain through beat_meta and beat_sync.
set_false_path -from [get_clocks clk_ctl] -to [leaf_pins watchdog.beat_meta*/D]
# div_rst_n clears the fb2 counter at once and is released through fb2_reset_bridge.
set_false_path -from [get_clocks clk_ctl] -to [leaf_pins counter.fb2_reset_bridge.*/RESET_B]
# locked_ctl clears the watchdog at once, its release arms it through armed_meta and armed, and the
# other watchdog flops hold their cleared values until armed is set.
set_false_path -from [get_clocks clk_ctl] -to [leaf_pins \
  watchdog.armed*/RESET_B watchdog.beat_meta*/RESET_B watchdog.beat_sync*/RESET_B \
  watchdog.beat_last*/RESET_B watchdog.quiet*/RESET_B watchdog.expired*/RESET_B watchdog.locked*/RESET_B]

# FB2 TO CLK_CTL
# The acknowledge (req_last) enters the clk_ctl domain through ack_sync.
set_false_path -from [get_clocks fb2] -to [leaf_pins counter.ack_sync.meta*/D]
# The expiry enters the clk_ctl domain through stopped_sync.
set_false_path -from [get_clocks fb2] -to [leaf_pins watchdog.stopped_sync.meta*/D]
# edges stops one fb2 edge before req_last falls and is read after ack_sync has seen it fall, so one
# clk_ctl period bounds it, and it has no hold check.
set_max_delay -ignore_clock_latency $clk_period \
  -from [leaf_pins counter.edges*/CLK] -to [leaf_pins counter.count*/D]
set_false_path -hold -from [leaf_pins counter.edges*/CLK] -to [leaf_pins counter.count*/D]
