# guimon_ctrl timing: 16 MHz clock; both edges of clk launch and capture.
# Rising edges: phase counter, SAR, window selects, output register, coarse
# clock enable, sampler open. Falling edges: flash clock enable and the
# sampler close (negedge registers); the coarse comparator fires at falling
# edges and the flash at a rising edge, and their outputs are captured at
# the next rising edge.
current_design guimon_ctrl

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5 % derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads of the analog side (estimates): inputs from comparator
# latches, outputs into switch gates and comparator clock inputs.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_load 0.10 [get_ports fclk]
set_load 0.05 [get_ports {smp smp_b}]

# Coarse comparator: fires at a falling edge, decided within 10 ns; held
# (SR latch) until the next falling edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp_c]
set_input_delay -clock clk -clock_fall -min 0.5  [get_ports cmp_c]
# Flash: fires at the rising edge of phase 4, decided within 10 ns.
set flash [get_ports {q1 q2 q3 q4 q5 q6 q7}]
set_input_delay -clock clk -max 10.0 $flash
set_input_delay -clock clk -min 0.5  $flash

# rst_n (asynchronous assert) and range_hi enter through two-flop
# synchronisers: no timing relation to clk at the pins.
set_false_path -from [get_ports {rst_n range_hi}]

# Outputs: settled 10 ns before either edge of clk, whichever edge launched
# them (the analog side fires comparators at both edges). cclk and fclk are
# clk gated by an enable register: their gates are timed by the data checks
# below, not as outputs.
set outs [get_ports {smp smp_b sel_lo* sel_hi* range_sw code* valid range_q}]
set_output_delay -clock clk -max 10.0 $outs
set_output_delay -clock clk -min 0.0  $outs
set_output_delay -clock clk -clock_fall -max 10.0 -add_delay $outs
set_output_delay -clock clk -clock_fall -min 0.0  -add_delay $outs

# Clock gates: cclk = ~(~clk & en_coarse), en_coarse moving only while clk
# is high; fclk = ~(clk & en_flash), en_flash moving only while clk is low.
# Each gate is found from its enable register's output net (through any
# buffers). A data check between the gate's clock pin and its enable pin keeps
# the enable 0.1 ns clear of the clock edges that open the gate: hold at the
# edge that launches the enable, setup at the next, opposite edge.
proc guimon_pins_of {obj dir} {
  set out {}
  foreach p [get_pins -quiet -of_objects $obj] {
    if {[get_property $p direction] eq $dir} { lappend out $p }
  }
  return $out
}
proc guimon_is_buffer {cell} {
  return [regexp {__(buf|clkbuf|dlygate|dlymetal|clkdlybuf)} [get_property $cell ref_name]]
}
proc guimon_is_inverter {cell} {
  return [regexp {__(inv|clkinv)} [get_property $cell ref_name]]
}
# Returns {clock pin, enable pin, 1 if the clock pin carries ~clk}.
proc guimon_gate {en_net} {
  set net [get_nets $en_net]
  for {set i 0} {$i < 16} {incr i} {
    set loads [guimon_pins_of $net input]
    if {[llength $loads] != 1} { error "clock gate: net of $en_net has [llength $loads] loads" }
    set cell [get_cells -of_objects $loads]
    if {![guimon_is_buffer $cell]} { break }
    set net [get_nets -of_objects [guimon_pins_of $cell output]]
  }
  set ins [guimon_pins_of $cell input]
  if {[llength $ins] < 2 || [llength $ins] > 3} {
    error "clock gate after $en_net: [get_full_name $cell] has [llength $ins] inputs"
  }
  # cclk's gate has a third input, the hold of the coarse comparator's isolation
  # (c_hold | win_final): the clock pin is the input that leads back to clk
  foreach ck $ins {
    if {[get_full_name $ck] eq [get_full_name $loads]} { continue }
    set inv [guimon_clock_inversions $ck]
    if {$inv >= 0} { return [list $ck $loads $inv] }
  }
  error "clock gate after $en_net: no input of [get_full_name $cell] leads back to clk"
}
# Inversions from the clk port to a pin through buffers and inverters, or -1.
proc guimon_clock_inversions {pin} {
  set inv 0
  set net [get_nets -of_objects $pin]
  for {set i 0} {$i < 16} {incr i} {
    if {[llength [get_ports -quiet -of_objects $net]] > 0} {
      if {[get_full_name [get_ports -of_objects $net]] eq "clk"} { return $inv }
      return -1
    }
    set drv [get_cells -of_objects [guimon_pins_of $net output]]
    if {[guimon_is_inverter $drv]} { set inv [expr {1 - $inv}] } elseif {![guimon_is_buffer $drv]} {
      return -1
    }
    set net [get_nets -of_objects [guimon_pins_of $drv input]]
  }
  return -1
}
foreach {en blocked_by_high} {en_coarse 1 en_flash 0} {
  lassign [guimon_gate $en] ck pin inv
  if {$blocked_by_high != $inv} {
    set_data_check -rise_from $ck -to $pin -hold 0.1
    set_data_check -fall_from $ck -to $pin -setup 0.1
  } else {
    set_data_check -fall_from $ck -to $pin -hold 0.1
    set_data_check -rise_from $ck -to $pin -setup 0.1
  }
  # A data check pairs edges of one cycle: the enable launched at one edge
  # is checked against the next, opposite edge (setup) and its own (hold).
  set_multicycle_path -setup 1 -to $pin
  set_multicycle_path -hold -1 -to $pin
}
