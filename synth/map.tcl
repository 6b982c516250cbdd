# ------------------------------------------------------------------------------
# map.tcl    Yosys mapping check of one Liberty library
# ------------------------------------------------------------------------------

namespace eval mapcheck {}

# ------------------------------------------------------------------------------

proc mapcheck::setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "mapcheck: environment variable $name is not set"
  }
  return $::env($name)
}

# ------------------------------------------------------------------------------

proc mapcheck::require_file {name path} {
  if {![file isfile $path] || ![file readable $path]} {
    error "mapcheck: $name file $path cannot be read"
  }
}

# ------------------------------------------------------------------------------

# The library's own comment is the one source of the extrapolation mark, so the
# sentence that carries it is copied, not rebuilt from the corner.
proc mapcheck::extrapolation_note {lib} {
  set phrase "extrapolation of the models"
  set handle [open $lib r]
  set text [read $handle]
  close $handle

  # first comment attribute, the library's own
  if {![regexp {comment\s*:\s*"([^"]*)"} $text -> comment]} {
    return ""
  }
  set at [string first $phrase $comment]
  if {$at < 0} {
    return ""
  }

  # sentence around the phrase
  set start [string last ". " $comment $at]
  set start [expr {$start < 0 ? 0 : $start + 2}]
  set end [string first "." $comment [expr {$at + [string length $phrase]}]]
  if {$end < 0} {
    set end end
  }
  return [string trim [string range $comment $start $end]]
}

# ------------------------------------------------------------------------------

# The corner's mapping cells, one line a function (inverter, buffer, gate,
# flip_flop, each a cell or none) and a dont_use line of the candidates that the
# corner does not take.
proc mapcheck::mapping {path} {
  require_file MAPPING $path
  set handle [open $path r]
  set lines [split [read $handle] "\n"]
  close $handle

  set found [dict create]
  foreach line $lines {
    if {[string trim $line] eq ""} {
      continue
    }
    set key [lindex $line 0]
    if {$key ni {inverter buffer gate flip_flop dont_use} || [dict exists $found $key]} {
      error "mapcheck: MAPPING $path: unread line '$line'"
    }
    dict set found $key [lrange $line 1 end]
  }
  foreach key {inverter buffer gate flip_flop dont_use} {
    if {![dict exists $found $key]} {
      error "mapcheck: MAPPING $path has no $key line"
    }
  }
  foreach key {inverter buffer gate flip_flop} {
    set cells [dict get $found $key]
    if {[llength $cells] != 1 || ($key ne "flip_flop" && $cells eq "none")} {
      error "mapcheck: MAPPING $path: $key '$cells' is not one cell"
    }
  }
  return $found
}

# ------------------------------------------------------------------------------

proc mapcheck::dont_use {mapping} {
  set flags {}
  foreach cell [dict get $mapping dont_use] {
    lappend flags -dont_use $cell
  }
  return $flags
}

# ------------------------------------------------------------------------------

proc mapcheck::run {lib design top report mapping_path flop_design flop_top} {
  file delete -force $report $report.stat
  require_file LIB    $lib
  require_file DESIGN $design
  set mapping [mapping $mapping_path]
  set flags [dont_use $mapping]
  set flip_flop [dict get $mapping flip_flop]
  if {$flip_flop ne "none"} {
    require_file FLOP_DESIGN $flop_design
  }
  foreach {name value} [list TOP $top FLOP_TOP $flop_top] {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
      error "mapcheck: $name $value is not a plain module name"
    }
  }
  file mkdir [file dirname $report]

  # ABC hangs when TERM is unset or dumb and the temporary folder path is
  # longer than about 32 characters, so its folder is kept short.
  set ::env(TMPDIR) /tmp

  # combinational design
  map_design $lib $design $top $flags
  yosys tee -q -o $report.stat stat -liberty $lib

  # registers, where the corner writes a flip-flop
  set registers ""
  if {$flip_flop ne "none"} {
    yosys design -reset
    map_design $lib $flop_design $flop_top $flags
    yosys select -assert-min 1 $flop_top/t:$flip_flop
    yosys tee -q -a $report.stat stat -liberty $lib
    set registers "registers of $flop_top mapped onto $flip_flop"
  } else {
    set registers "registers cannot be mapped, because the corner writes no flip-flop"
  }

  # report, headed by the library's extrapolation note and the mapping cells
  set handle [open $report.stat r]
  set stat [read $handle]
  close $handle
  file delete $report.stat
  set handle [open $report w]
  set note [extrapolation_note $lib]
  if {$note ne ""} {
    puts $handle "Library note: $note"
  }
  foreach key {inverter buffer gate flip_flop} {
    puts $handle [format "Mapping %-10s %s" $key [dict get $mapping $key]]
  }
  puts $handle "Mapping registers  $registers"
  puts -nonewline $handle $stat
  close $handle
}

# ------------------------------------------------------------------------------

proc mapcheck::map_design {lib design top flags} {
  # library cells as blackboxes
  yosys read_liberty -lib $lib
  yosys setattr -mod -set mapcheck_cell 1 =*

  # map
  yosys read_verilog $design
  yosys synth -top $top -flatten
  yosys dfflibmap -liberty $lib {*}$flags
  yosys abc -liberty $lib {*}$flags
  yosys opt_clean

  # Flattening leaves one $scopeinfo cell per removed instance. They hold no
  # logic and would otherwise count as unmapped.
  yosys delete $top/t:\$scopeinfo

  # unmapped cells
  yosys select -assert-min  1 $top/t:*
  yosys select -assert-none   $top/t:\$*
  yosys select -assert-none   $top/t:* =A:mapcheck_cell %C %d
}

# ------------------------------------------------------------------------------

mapcheck::run [mapcheck::setting LIB]         \
              [mapcheck::setting DESIGN]      \
              [mapcheck::setting TOP]         \
              [mapcheck::setting REPORT]      \
              [mapcheck::setting MAPPING]     \
              [mapcheck::setting FLOP_DESIGN] \
              [mapcheck::setting FLOP_TOP]
