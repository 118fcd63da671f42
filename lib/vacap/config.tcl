# The project's configuration (config/cells.tcl, config/corners.tcl) and the
# kit's files on this machine. Every path comes from $PDK_ROOT; a missing
# file is an error with its path.

namespace eval vacap::config {
  variable loaded 0
  variable cells [dict create]
  variable corners [dict create]
  variable cap_slew ""
  variable kit ""
  variable config_dir ""
}

proc vacap::config::load { {dir ""} } {
  variable loaded
  variable cells
  variable corners
  variable cap_slew
  variable kit
  variable config_dir
  if { $dir eq "" } {
    if { $loaded } {
      return
    }
    set dir [file join $vacap::root config]
  }
  set config_dir $dir
  unset -nocomplain [namespace current]::sta
  set corners [dict create]
  set interp [interp create -safe]
  $interp alias corner vacap::config::add_corner
  $interp invokehidden source [file join $dir corners.tcl]
  set cap_slew [$interp eval {set cap_slew}]
  set kit [$interp eval {set kit}]
  interp delete $interp

  set interp [interp create -safe]
  $interp invokehidden source [file join $dir cells.tcl]
  set cells [dict create]
  foreach key {prefix first_set mapping_base ci_sample built left_out} {
    dict set cells $key [$interp eval [list set $key]]
  }
  foreach entry [dict get $cells left_out] {
    if { [llength $entry] != 4 } {
      error "config: left_out entry is not {kind corner cell reason}: $entry"
    }
  }
  interp delete $interp
  set loaded 1
}

proc vacap::config::add_corner { name body } {
  variable corners
  set entry [dict create name $name]
  foreach {key value} $body {
    dict set entry $key $value
  }
  foreach key {section vdd temp header shipped} {
    if { ![dict exists $entry $key] } {
      error "config: corner $name has no $key"
    }
  }
  dict set corners $name $entry
}

proc vacap::config::corner { name } {
  variable corners
  load
  if { ![dict exists $corners $name] } {
    error "config: no corner $name (config/corners.tcl has [join [dict keys $corners] {, }])"
  }
  return [dict get $corners $name]
}

proc vacap::config::corner_names {} {
  variable corners
  load
  return [dict keys $corners]
}

proc vacap::config::cell_list { which } {
  variable cells
  load
  return [dict get $cells $which]
}

proc vacap::config::cap_slew {} {
  variable cap_slew
  load
  return $cap_slew
}

# A setting of config/sta.tcl, read once on first use.
proc vacap::config::sta { key } {
  variable sta
  variable config_dir
  load
  if { ![info exists sta] } {
    set interp [interp create -safe]
    set own [$interp eval {info vars}]
    set status [catch {$interp invokehidden source [file join $config_dir sta.tcl]} message]
    if { !$status } {
      set sta [dict create]
      foreach name [$interp eval {info vars}] {
        if { $name ni $own && ![$interp eval [list array exists $name]] } {
          dict set sta $name [$interp eval [list set $name]]
        }
      }
    }
    interp delete $interp
    if { $status } {
      error "config: sta.tcl: $message"
    }
  }
  if { ![dict exists $sta $key] } {
    error "config: sta.tcl sets no $key"
  }
  return [dict get $sta $key]
}

# sky130_fd_sc_hd__nand2_1 from nand2_1; a full name passes unchanged.
proc vacap::config::full_name { cell } {
  set prefix [cell_list prefix]
  if { [string match $prefix* $cell] } {
    return $cell
  }
  return $prefix$cell
}

proc vacap::config::short_name { cell } {
  set prefix [cell_list prefix]
  if { [string match $prefix* $cell] } {
    return [string range $cell [string length $prefix] end]
  }
  return $cell
}

# Why a built cell is left out of the library of a kind and corner, or ""
# where it is not (config/cells.tcl, left_out).
proc vacap::config::left_out { kind corner cell } {
  set short [short_name $cell]
  foreach entry [cell_list left_out] {
    lassign $entry k c x reason
    if { $k eq $kind && $c eq $corner && $x eq $short } {
      return $reason
    }
  }
  return ""
}

################################################################
# The kit's files.

# The kit's folder: $PDK_ROOT/KIT, KIT from config/corners.tcl.
proc vacap::config::kit_dir {} {
  variable kit
  load
  if { ![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq "" } {
    error "config: PDK_ROOT is not set"
  }
  set dir [file join $::env(PDK_ROOT) $kit]
  if { ![file isdirectory $dir] } {
    error "config: no kit $kit under PDK_ROOT ($::env(PDK_ROOT))"
  }
  return $dir
}

proc vacap::config::kit_file { what {name ""} } {
  set kit [kit_dir]
  set ref [file join $kit libs.ref sky130_fd_sc_hd]
  switch -- $what {
    models { set path [file join $kit libs.tech combined sky130.lib.spice] }
    spinit { set path [file join $kit libs.tech combined spinit] }
    spice { set path [file join $ref spice sky130_fd_sc_hd.spice] }
    lef { set path [file join $ref lef sky130_fd_sc_hd.lef] }
    mag { set path [file join $ref mag $name.mag] }
    magicrc { set path [file join $kit libs.tech magic [file tail $kit].magicrc] }
    lib { set path [file join $ref lib $name] }
    default { error "config: no kit file of kind $what" }
  }
  if { ![file readable $path] } {
    error "config: the kit has no $what file $path"
  }
  return $path
}

################################################################
# vacap config WHAT: lists for make.

vacap::define_cmd_args "config" {cells LIST | corners | corner NAME KEY | pins CELL | sta KEY}

proc vacap::cmd_config { args } {
  check_argc "config" $args 1 3
  switch -- [lindex $args 0] {
    cells {
      check_argc "config" $args 2 2
      puts [config::cell_list [lindex $args 1]]
    }
    corners {
      puts [config::corner_names]
    }
    corner {
      check_argc "config" $args 3 3
      puts [dict get [config::corner [lindex $args 1]] [lindex $args 2]]
    }
    pins {
      check_argc "config" $args 2 2
      puts [deck::table_pins [arcs::for_cell [config::full_name [lindex $args 1]]]]
    }
    sta {
      check_argc "config" $args 2 2
      puts [config::sta [lindex $args 1]]
    }
    default {
      error [cmd_usage config]
    }
  }
}
