# ------------------------------------------------------------------------------
# post_cts.tcl      register swaps, read-back and repair after the tree
# ------------------------------------------------------------------------------
set flow_dir [file dirname [file normalize [info script]]]
source $flow_dir/readback.tcl


# ------------------------------------------------------------------------------
# Loopback capture and d8 launch registers
# ------------------------------------------------------------------------------
# The loopback word leaves a 60 ps window at the pin, and d8 must leave within
# 200 ps of the ck2g edge there. Both sets of registers are made SLVT and take
# clk2g ahead of the tree: the capture registers straight from the pin, and
# the launch registers through one buffer at the pin, which keeps the pin's
# edge sharp enough for the capture window. SLVT is kept out of every repair,
# so none of them swaps back.
proc serial_registers { pattern } {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [regexp $pattern [$inst getName]] && [string match DFF* [[$inst getMaster] getName]] } {
      lappend found $inst
    }
  }
  if { [llength $found] != 8 } {
    error "expected 8 registers matching $pattern, found [llength $found]"
  }
  return $found
}

proc make_slvt { inst } {
  set master [[$inst getMaster] getName]
  if { ![regsub {_ASAP7_75t_R$} $master {_ASAP7_75t_SL} slvt] } {
    error "[$inst getName] is $master, not a standard-Vt register"
  }
  $inst swapMaster [[ord::get_db] findMaster $slvt]
}

set block      [ord::get_db_block]
set capture    [serial_registers {^ser\.lb_q\\?\[[0-7]\\?\]\$}]
set launch     [serial_registers {^ser\.d8\\?\[[0-7]\\?\]\$}]

set pin_net    [[$block findBTerm clk2g] getNet]
set launch_net [odb::dbNet_create $block d8_clock]
set buffer     [odb::dbInst_create $block [[ord::get_db] findMaster BUFx4f_ASAP7_75t_R] d8_clock_buffer]
$launch_net setSigType CLOCK
[$buffer findITerm A] connect $pin_net
[$buffer findITerm Y] connect $launch_net

proc clock_from { registers net } {
  set x 0
  set y 0
  foreach inst $registers {
    make_slvt $inst
    set clock_pin [$inst findITerm CLK]
    $clock_pin disconnect
    $clock_pin connect $net
    lassign [$inst getLocation] inst_x inst_y
    incr x $inst_x
    incr y $inst_y
  }
  return [list [expr { $x / [llength $registers] }] [expr { $y / [llength $registers] }]]
}

clock_from $capture $pin_net
$buffer setLocation {*}[clock_from $launch $launch_net]
$buffer setPlacementStatus PLACED
global_connect

# ------------------------------------------------------------------------------
# Word clock output
# ------------------------------------------------------------------------------
# clk_word leaves the logic from the leaf buffer of the word tree with the most
# registers, so the registers outside run with the logic's own.
set word_port [$block findBTerm clk_word]
set root_net  [$word_port getNet]
set leaf_net  {}
set most      0
set stack     [list $root_net]
while { [llength $stack] > 0 } {
  set stack [lassign $stack net]
  set registers 0
  foreach load [$net getITerms] {
    if { ![$load isInputSignal] } {
      continue
    }
    if { [[$load getMTerm] getName] eq "CLK" } {
      incr registers
    } elseif { [string match clkbuf* [[$load getInst] getName]] } {
      lappend stack [[[$load getInst] findITerm Y] getNet]
    }
  }
  if { $registers > $most } {
    set most $registers
    set leaf_net $net
  }
}
if { $leaf_net eq {} } {
  error "no leaf of the clk_word tree found"
}
$word_port disconnect
$word_port connect $leaf_net

# ------------------------------------------------------------------------------
# Constraints after the tree
# ------------------------------------------------------------------------------
# The generated clocks that pre_cts.tcl took out come back, and the word port
# delays now count from the leaf.
set ::clock_tree_built 1
read_sdc $flow_dir/tx_logic.sdc
set_propagated_clock [all_clocks]

estimate_parasitics -placement

# ------------------------------------------------------------------------------
# Read-back
# ------------------------------------------------------------------------------
# Routing is skipped when the timer lacks a constraint, because routing takes
# most of the flow's time.
lassign [readback $::env(OBJECTS_DIR)/4_readback.sdc] figures missing
readback_report $figures $missing $::env(REPORTS_DIR)/4_readback.txt
if { [llength $missing] > 0 } {
  error "read-back: the timer holds no [join $missing {, no }]"
}

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the swaps failed: $message"
}
check_placement -verbose
