# ------------------------------------------------------------------------------
# pre_cts.tcl       clock nets for the tree builder
# ------------------------------------------------------------------------------
# The tree builder crashes on the generated clock clk_word (signal 11 while it
# sets up its buffer characterisation), so the generated clocks are deleted
# and the tree is built on the nets of both clock roots by name. post_cts.tcl
# reads the constraints again.
set block [ord::get_db_block]
set root_nets {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    set name [get_full_name $source]
    if { [sta::Pin_is_top_level_port $source] } {
      set port [$block findBTerm $name]
      # a forwarded clock at an output port has no tree of its own
      if { [$port getIoType] ne "INPUT" } {
        continue
      }
      lappend root_nets [[$port getNet] getName]
    } else {
      set slash [string last / $name]
      set inst [$block findInst [string range $name 0 [expr { $slash - 1 }]]]
      set pin [$inst findITerm [string range $name [expr { $slash + 1 }] end]]
      lappend root_nets [[$pin getNet] getName]
    }
  }
}
foreach clock [all_clocks] {
  if { [get_property $clock is_generated] } {
    delete_generated_clock $clock
  }
}

# The port buffer that placement put between the clk_word root and its output
# port makes the tree builder skip the whole net as already buffered, so the
# port goes back onto the root net.
foreach name [lsort -unique $root_nets] {
  set net [$block findNet $name]
  foreach pin [$net getITerms] {
    set inst [$pin getInst]
    if { ![string match BUF* [[$inst getMaster] getName]] || ![$pin isInputSignal] } {
      continue
    }
    set output [[$inst findITerm Y] getNet]
    set ports [$output getBTerms]
    if { [llength [$output getITerms]] != 1 || [llength $ports] != 1 } {
      continue
    }
    foreach port $ports {
      $port disconnect
      $port connect $net
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $output
  }
}

set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [lsort -unique $root_nets]]
