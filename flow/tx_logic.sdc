# ------------------------------------------------------------------------------
# tx_logic.sdc      timing constraints of tx_logic (ps, fF)
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period      500
set word_period     [expr {4 * $clk_period}]

create_clock -name clk2g -period $clk_period [get_ports clk2g]

# clk_word is phase[1] of the divider. The generated clock sits on the gate
# behind the divider register, because one on the register's own output stops
# the clock tree builder. The gate is found from the clk_word port back
# through the port buffer or, after the tree, through the tree's buffers.
proc port_net { name } {
  get_nets [[[[ord::get_db_block] findBTerm $name] getNet] getName]
}

proc divider_gate {} {
  set net [port_net clk_word]
  for { set depth 0 } { $depth < 32 } { incr depth } {
    set driver [get_pins -of_objects $net -filter "direction == output"]
    if { [llength $driver] != 1 } {
      error "clk_word has [llength $driver] drivers"
    }
    set cell [get_cells -of_objects $driver]
    if { ![string match BUF* [get_property $cell ref_name]] } {
      return $driver
    }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
  error "no gate behind the clk_word buffers"
}
set word_root [divider_gate]
create_generated_clock -name clk_word -source [get_ports clk2g] -divide_by 4 $word_root

# The word clock also leaves the logic and clocks the registers outside.
create_generated_clock -name clk_word_out -source $word_root -divide_by 1 [get_ports clk_word]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------
set driven {}
foreach port [all_inputs -no_clocks] {
  if { ![string match {lb\[*} [get_name $port]] } {
    lappend driven $port
  }
}
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $driven
set_load 2 [all_outputs]

# ck2g leaves tx_ser84 through a 20-fin LVT inverter sized for the 16 serial
# registers of the logic, which BUFx6f underrates.
set_driving_cell -lib_cell BUFx6f_ASAP7_75t_R -pin Y [get_ports clk2g]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Serial ports on clk2g
# ------------------------------------------------------------------------------
# Timing budget, architecture section 3: logic launch to the tx_ser84 capture
# on the ck2g fall may take 200 ps of 250 ps. The budget gives d8 no hold
# figure, because the capture falls half a period after the launch.
set d8_budget       200
set_output_delay -clock clk2g -clock_fall -max [expr {$clk_period / 2 - $d8_budget}] [get_ports {d8[*]}]
set_output_delay -clock clk2g -clock_fall -min 0 [get_ports {d8[*]}]

# The loopback word must be set up 50 ps before the capturing ck2g edge at the
# pin and held 10 ps after it (rows loopback_word_setup and loopback_word_hold,
# the 200 ps of 250 ps of the timing budget from the tx_lbdes word).
set lb_setup        50
set lb_hold         10
set_input_delay -clock clk2g -max [expr {$clk_period - $lb_setup}] [get_ports {lb[*]}]
set_input_delay -clock clk2g -min $lb_hold [get_ports {lb[*]}]

# The window holds at the pin, so lb gets an edge there and no driving cell,
# whose delay would count against the window.
set_input_transition 20 [get_ports {lb[*]}]

# The lb capture registers and the d8 launch registers are made SLVT after the
# clock tree is built and take clk2g ahead of the tree, the capture registers
# straight from the pin and the launch registers through one buffer there
# (post_cts.tcl). The loopback word leaves a window of 60 ps at the pin, and d8
# must leave within 200 ps of the ck2g edge there, which standard-Vt registers
# behind the 120 ps tree miss at the slow corner.

# ------------------------------------------------------------------------------
# Word clock ports
# ------------------------------------------------------------------------------
# The architecture gives the word and APB ports no budget. A quarter of the
# word period is left to the registers outside at each end, so an APB read
# from paddr to prdata keeps half the period.
set word_outside    [expr {$word_period / 4}]
set word_inputs     [get_ports {psel penable pwrite paddr[*] pwdata[*] tx_word[*]}]
set word_outputs    [get_ports {prdata[*] pready pslverr cmp_clk trim[*] zsel[*] zcode_pu[*] zcode_pd[*] sel[*] drv_en lb_en}]

# Once the tree is built, clk_word leaves from one of its leaves (post_cts.tcl)
# and the outside registers run on it, so the delays count from a register on
# that leaf.
set word_reference  {}
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set leaf [port_net clk_word]
  foreach pin [get_pins -of_objects $leaf -filter "direction == input"] {
    if { [string match */CLK [get_full_name $pin]] } {
      set word_reference [list -reference_pin $pin]
      break
    }
  }
  if { $word_reference eq {} } {
    error "no register on the clk_word leaf"
  }
}

set_input_delay  -clock clk_word {*}$word_reference -max $word_outside $word_inputs
set_input_delay  -clock clk_word {*}$word_reference -min 0             $word_inputs
set_output_delay -clock clk_word {*}$word_reference -max $word_outside $word_outputs
set_output_delay -clock clk_word {*}$word_reference -min 0             $word_outputs

# ------------------------------------------------------------------------------
# Crossings between clk2g and clk_word
# ------------------------------------------------------------------------------
# The word enters the serializer and the loopback word leaves it at the clk2g
# edge after phase 3, half a word clock from every clk_word edge. Paths from
# a clk_word rising edge into the serializer registers therefore take two
# clk2g cycles, with hold kept at the launching edge. The other clk_word input
# of the serializer, the digital loopback select, is static while the checker
# runs and restarts it when it changes. Paths from the falling edge, where
# phase[1] as data feeds the phase 3 select, keep one cycle.
set serializer [get_cells {ser.*}]
set_multicycle_path -setup 2 -end -rise_from [get_clocks clk_word] -to $serializer
set_multicycle_path -hold  1 -end -rise_from [get_clocks clk_word] -to $serializer

# rx_word changes only at that edge, so it holds for half a word clock after
# each clk_word edge that reads it into rx_word_q.
set_multicycle_path -hold 1 -start -from [get_cells {ser.rx_word*}] -to [get_clocks clk_word]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# rst_n is asserted asynchronously and released through a two-flop
# synchroniser in each clock domain.
set_false_path -from [get_ports rst_n]

# cmp enters a two-flop synchroniser on clk_word and is read two word clocks
# after it settles.
set_false_path -from [get_ports cmp]
