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

  # report
  yosys tee -q -o $report stat -liberty $lib
}

# ------------------------------------------------------------------------------

mapcheck::run [mapcheck::setting LIB]    \
              [mapcheck::setting DESIGN] \
              [mapcheck::setting TOP]    \
              [mapcheck::setting REPORT]
