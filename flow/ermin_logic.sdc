# Receive logic, asap7 units (ps, fF)

set word_period 2000
set byte_period 1000
set lanes 4

# clocks
create_clock -name wclk -period $word_period [get_ports wclk]
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name bclk_$lane -period $byte_period [get_ports "bclk\[$lane\]"]
  create_clock -name bclke_$lane -period $byte_period [get_ports "bclke\[$lane\]"]
}
set_clock_uncertainty 20 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Johnson pointers and FIFO words into wclk: bound the skew between the bits to one byte period
set byte_clocks [get_clocks {bclk_* bclke_*}]
set_max_delay $byte_period -ignore_clock_latency -from $byte_clocks -to [get_clocks wclk]
set_false_path -hold -from $byte_clocks -to [get_clocks wclk]

# div_rstb is the only wclk signal into the byte clocks. Its fall stops the divider before the
# gearbox's write side resets, and its release waits on the divider's own start delay before the
# first byte edge, so neither is timed here.
set_false_path -from [get_clocks wclk] -to $byte_clocks

# The LP lines are asynchronous, each into a two-register synchroniser. Their setup to the first
# stage is held to one word period so that no endpoint is left untimed, and their hold is not timed.
set lp_inputs [get_ports {lp_p[*] lp_n[*] clk_lp_p clk_lp_n}]
set_input_delay -clock wclk 0 $lp_inputs
set_false_path -hold -from $lp_inputs

# reset, into its own synchroniser
set_input_delay -clock wclk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Bytes from the deserialisers, launched on the rising byte edge and taken on the falling one. The
# netlist flattens each lane's byte into bits 8 x lane to 8 x lane + 7 of one bus, so name each bit.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set data_bits {}
  set edge_bits {}
  for {set bit [expr {8 * $lane}]} {$bit < 8 * ($lane + 1)} {incr bit} {
    lappend data_bits "data_byte\[$bit\]"
    lappend edge_bits "edge_byte\[$bit\]"
  }
  set_input_delay -clock bclk_$lane -max 300 [get_ports $data_bits]
  set_input_delay -clock bclk_$lane -min 50 [get_ports $data_bits]
  set_input_delay -clock bclke_$lane -max 300 [get_ports $edge_bits]
  set_input_delay -clock bclke_$lane -min 50 [get_ports $edge_bits]
}

# register bus and outputs on wclk
set word_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*] reg_read}]
set_input_delay -clock wclk -max [expr 0.2 * $word_period] $word_inputs
set_input_delay -clock wclk -min 0 $word_inputs
set_output_delay -clock wclk -max [expr 0.2 * $word_period] [all_outputs]
set_output_delay -clock wclk -min 0 [all_outputs]
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
