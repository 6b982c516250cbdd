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

proc mapcheck::run {lib design top report} {
  require_file LIB    $lib
  require_file DESIGN $design
  if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {
    error "mapcheck: TOP $top is not a plain module name"
  }
  file delete -force $report
  file mkdir [file dirname $report]

  # ABC hangs when TERM is unset or dumb and the temporary folder path is
  # longer than about 32 characters, so its folder is kept short.
  set ::env(TMPDIR) /tmp

  # library cells as blackboxes
  yosys read_liberty -lib $lib
  yosys setattr -mod -set mapcheck_cell 1 =*

  # map
  yosys read_verilog $design
  yosys synth -top $top -flatten
  yosys abc -liberty $lib
  yosys opt_clean

  # Flattening leaves one $scopeinfo cell per removed instance. They hold no
  # logic and would otherwise count as unmapped.
  yosys delete $top/t:\$scopeinfo

  # unmapped cells
  yosys select -assert-min  1 $top/t:*
  yosys select -assert-none   $top/t:\$*
  yosys select -assert-none   $top/t:* =A:mapcheck_cell %C %d

  # report, headed by the library's extrapolation note
  set note [extrapolation_note $lib]
  yosys tee -q -o $report stat -liberty $lib
  if {$note ne ""} {
    set handle [open $report r]
    set stat [read $handle]
    close $handle
    set handle [open $report w]
    puts $handle "Library note: $note"
    puts -nonewline $handle $stat
    close $handle
  }
}

# ------------------------------------------------------------------------------

mapcheck::run [mapcheck::setting LIB]    \
              [mapcheck::setting DESIGN] \
              [mapcheck::setting TOP]    \
              [mapcheck::setting REPORT]
