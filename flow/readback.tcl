# ------------------------------------------------------------------------------
# readback.tcl      constraints read back from the timer
# ------------------------------------------------------------------------------
# The timer has no query for delays and derates, so write_sdc writes what it
# holds and a safe interpreter replays that file into tables. Times are in the
# SDC's unit (ps on asap7).

# ------------------------------------------------------------------------------
# Replay of the written SDC
# ------------------------------------------------------------------------------
set ::readback_replay {
  array set clock_period {}
  array set clock_source {}
  array set delay {}
  array set derate {}
  set false_from {}

  proc objects { kind names } {
    set out {}
    foreach name $names { lappend out "$kind:$name" }
    return $out
  }
  proc get_ports    { args } { objects port  [lindex $args end] }
  proc get_pins     { args } { objects pin   [lindex $args end] }
  proc get_clocks   { args } { objects clock [lindex $args end] }
  proc get_cells    { args } { objects cell  [lindex $args end] }
  proc get_nets     { args } { objects net   [lindex $args end] }
  proc get_lib_cells { args } { objects lib  [lindex $args end] }
  proc unknown      { args } {}

  # array get would take a bus index for a glob
  proc lookup { table key } {
    upvar #0 $table entries
    if { [info exists entries($key)] } { return [list $entries($key)] }
    return {}
  }

  proc flat { objects } {
    set out {}
    foreach item $objects {
      if { [llength $item] > 1 } {
        lappend out {*}[flat $item]
      } else {
        lappend out $item
      }
    }
    return $out
  }

  # Options that take a value, so the value is not taken for the delay
  proc split_args { arguments valued } {
    set flags {}
    set values {}
    set plain {}
    for { set i 0 } { $i < [llength $arguments] } { incr i } {
      set word [lindex $arguments $i]
      if { [string match -* $word] && ![string is double -strict $word] } {
        if { [lsearch -exact $valued $word] >= 0 } {
          dict set values $word [lindex $arguments [incr i]]
        } else {
          lappend flags $word
        }
      } else {
        lappend plain $word
      }
    }
    return [list $flags $values $plain]
  }

  proc create_clock { args } {
    lassign [split_args $args {-name -period -waveform}] flags values plain
    set name [dict get $values -name]
    set ::clock_period($name) [dict get $values -period]
    set ::clock_source($name) [flat $plain]
  }

  proc create_generated_clock { args } {
    lassign [split_args $args {-name -source -master_clock -divide_by -multiply_by \
                                -edges -edge_shift -duty_cycle -pll_output -pll_feedback}] \
      flags values plain
    set name [dict get $values -name]
    set ::clock_period($name) {}
    set ::clock_source($name) [flat $plain]
  }

  proc port_delay { direction arguments } {
    lassign [split_args $arguments {-clock -reference_pin}] flags values plain
    set value [lindex $plain 0]
    set sides {}
    if { [lsearch $flags -max] >= 0 } { lappend sides max }
    if { [lsearch $flags -min] >= 0 } { lappend sides min }
    if { $sides eq {} } { set sides {max min} }
    foreach object [flat [lindex $plain end]] {
      if { ![string match port:* $object] } { continue }
      set port [string range $object 5 end]
      foreach side $sides {
        lappend ::delay($direction,$side,$port) $value
      }
    }
  }
  proc set_input_delay  { args } { port_delay input  $args }
  proc set_output_delay { args } { port_delay output $args }

  proc set_timing_derate { args } {
    lassign [split_args $args {}] flags values plain
    # a derate on named objects is not the global one
    if { [llength $plain] != 1 } { return }
    set value [lindex $plain 0]
    set types {}
    foreach type {cell_delay net_delay cell_check} {
      if { [lsearch $flags -$type] >= 0 } { lappend types $type }
    }
    if { $types eq {} } { set types {cell_delay net_delay} }
    set edges {}
    foreach edge {rise fall} { if { [lsearch $flags -$edge] >= 0 } { lappend edges $edge } }
    if { $edges eq {} } { set edges {rise fall} }
    set paths {}
    foreach path {clock data} { if { [lsearch $flags -$path] >= 0 } { lappend paths $path } }
    if { $paths eq {} } { set paths {clock data} }
    foreach timing {early late} {
      if { [lsearch $flags -$timing] < 0 } { continue }
      foreach type $types {
        foreach edge $edges {
          foreach path $paths {
            set ::derate($type,$timing,$edge,$path) $value
          }
        }
      }
    }
  }

  proc set_false_path { args } {
    lassign [split_args $args {-from -to -through -rise_from -fall_from}] flags values plain
    if { [lsearch $flags -setup] >= 0 || [lsearch $flags -hold] >= 0 } { return }
    if { [dict exists $values -to] || [dict exists $values -through] } { return }
    if { ![dict exists $values -from] } { return }
    foreach object [flat [dict get $values -from]] {
      if { [string match port:* $object] } {
        lappend ::false_from [string range $object 5 end]
      }
    }
  }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
proc readback_group { port } {
  regsub {\[[0-9]+\]$} $port {} group
  return $group
}

proc readback_number { value } {
  return [format %.4g $value]
}

# Returns {figures missing}: figures is a list of name and value pairs,
# missing a list of what the timer does not hold.
proc readback { sdc_file } {
  sta::update_generated_clks
  write_sdc -no_timestamp $sdc_file
  set handle [open $sdc_file]
  set text [read $handle]
  close $handle

  set replay [interp create -safe]
  $replay eval $::readback_replay
  $replay eval $text

  set figures {}
  set missing {}

  # clocks with their periods and registers
  set clock_ports {}
  foreach name [lsort [$replay eval { array names clock_period }]] {
    set clock [get_clocks $name]
    set period [get_property $clock period]
    if { $period <= 0 } {
      lappend missing "period of clock $name"
      continue
    }
    lappend figures [list ${name}_period_ps [readback_number $period]]
    lappend figures [list ${name}_registers [llength [all_registers -clock $clock]]]
    foreach object [$replay eval [list set clock_source($name)]] {
      if { [string match port:* $object] } {
        lappend clock_ports [string range $object 5 end]
      }
    }
  }
  if { [$replay eval { array size clock_period }] == 0 } {
    lappend missing "every clock"
  }
  set unclocked [expr { [llength [all_registers]] - [llength [all_registers -clock [all_clocks]]] }]
  lappend figures [list unclocked_registers $unclocked]
  if { $unclocked > 0 } {
    lappend missing "a clock at $unclocked registers"
  }

  # input and output delays by port group
  set false_from [$replay eval { set false_from }]
  set groups {}
  set block [ord::get_db_block]
  foreach port [get_ports *] {
    set name [get_name $port]
    if { [lsearch -exact $clock_ports $name] >= 0 || [lsearch -exact $false_from $name] >= 0 } {
      continue
    }
    set terminal [$block findBTerm $name]
    if { $terminal ne "NULL" && [$terminal getSigType] in {POWER GROUND} } {
      continue
    }
    set direction [expr { [get_property $port direction] eq "input" ? "input" : "output" }]
    dict lappend groups "[readback_group $name] $direction" $name
  }
  foreach key [lsort [dict keys $groups]] {
    lassign $key group direction
    foreach side {max min} {
      set values {}
      set bare 0
      foreach port [dict get $groups $key] {
        set found [$replay eval [list lookup delay $direction,$side,$port]]
        if { $found eq {} } {
          incr bare
        } else {
          lappend values {*}[lindex $found 0]
        }
      }
      if { $bare > 0 } {
        lappend missing "$direction delay -$side on $bare of [llength [dict get $groups $key]] $group ports"
        continue
      }
      set values [lsort -real $values]
      set value [expr { $side eq "max" ? [lindex $values end] : [lindex $values 0] }]
      lappend figures [list ${group}_${direction}_${side}_ps [readback_number $value]]
    }
  }

  # derates on cells and nets, early and late, each the smallest of its edges
  foreach type {cell_delay net_delay} {
    foreach timing {early late} {
      set percent {}
      foreach edge {rise fall} {
        foreach path {clock data} {
          set found [$replay eval [list lookup derate $type,$timing,$edge,$path]]
          if { $found eq {} } {
            set share 0.0
          } else {
            set factor [lindex $found 0]
            set share [expr { $timing eq "early" ? 1.0 - $factor : $factor - 1.0 }]
          }
          lappend percent [expr { 100.0 * $share }]
        }
      }
      set smallest [lindex [lsort -real $percent] 0]
      set label [string map {_delay {}} $type]
      lappend figures [list derate_${label}_${timing}_pct [readback_number $smallest]]
      if { $smallest <= 0.0 } {
        lappend missing "$timing derate on ${label}s"
      }
    }
  }

  interp delete $replay
  return [list $figures $missing]
}

# Writes the figures as 'name = number' lines, and one 'missing: ...' line
# for each constraint the timer does not hold.
proc readback_report { figures missing report_file } {
  set handle [open $report_file w]
  foreach pair $figures {
    lassign $pair name value
    puts $handle "$name = $value"
  }
  foreach item $missing {
    puts $handle "missing: $item"
  }
  close $handle
}
