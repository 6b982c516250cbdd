# ------------------------------------------------------------------------------
# leakdemo.tcl    Yosys mapping of the design-level leakage check
# ------------------------------------------------------------------------------

namespace eval leakdemo {}

# ------------------------------------------------------------------------------

proc leakdemo::setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "leakdemo: environment variable $name is not set"
  }
  return $::env($name)
}

# ------------------------------------------------------------------------------

proc leakdemo::require_file {name path} {
  if {![file isfile $path] || ![file readable $path]} {
    error "leakdemo: $name file $path cannot be read"
  }
}

# ------------------------------------------------------------------------------

# DEFINES may be set and empty, where no optional function is compiled in.
proc leakdemo::define_flags {} {
  if {![info exists ::env(DEFINES)]} {
    error "leakdemo: environment variable DEFINES is not set"
  }
  set flags {}
  foreach name $::env(DEFINES) {
    if {![regexp {^LEAK_[A-Z0-9_]+$} $name]} {
      error "leakdemo: define $name is not LEAK_ and capitals"
    }
    lappend flags -D$name
  }
  return $flags
}

# ------------------------------------------------------------------------------

# Mapping candidates that the corner does not take; DONT_USE may be set and empty.
proc leakdemo::dont_use {} {
  if {![info exists ::env(DONT_USE)]} {
    error "leakdemo: environment variable DONT_USE is not set"
  }
  set flags {}
  foreach cell $::env(DONT_USE) {
    lappend flags -dont_use $cell
  }
  return $flags
}

# ------------------------------------------------------------------------------

proc leakdemo::run {lib design map top out report} {
  require_file LIB    $lib
  require_file DESIGN $design
  require_file MAP    $map
  if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {
    error "leakdemo: TOP $top is not a plain module name"
  }
  set flags [define_flags]
  file delete -force $out $report
  file mkdir [file dirname $out]

  # ABC hangs when TERM is unset or dumb and the temporary folder path is
  # longer than about 32 characters, so its folder is kept short.
  set ::env(TMPDIR) /tmp

  # library cells as blackboxes, kit-neutral modules bound to them
  yosys read_liberty -lib $lib
  yosys setattr -mod -set leakdemo_cell 1 =*
  yosys read_verilog {*}$flags $map
  yosys read_verilog {*}$flags $design

  # map
  yosys synth -top $top -flatten
  yosys dfflibmap -liberty $lib {*}[dont_use]
  yosys abc -liberty $lib {*}[dont_use]
  yosys opt_clean -purge
  yosys delete $top/t:\$scopeinfo

  # Instances and internal nets get short plain names, which OpenSTA and the
  # flattened deck take as they are.
  yosys rename -hide w:* t:*
  yosys rename -enumerate -pattern u% t:*
  yosys rename -enumerate -pattern n% w:*

  # unmapped cells
  yosys select -assert-min  1 $top/t:*
  yosys select -assert-none   $top/t:\$*
  yosys select -assert-none   $top/t:* =A:leakdemo_cell %C %d

  yosys write_verilog -noattr -noexpr $out
  yosys tee -q -o $report stat -liberty $lib
}

# ------------------------------------------------------------------------------

leakdemo::run [leakdemo::setting LIB]    \
              [leakdemo::setting DESIGN] \
              [leakdemo::setting MAP]    \
              [leakdemo::setting TOP]    \
              [leakdemo::setting OUT]    \
              [leakdemo::setting REPORT]
