# ------------------------------------------------------------------------------
# leakage.tcl    OpenSTA leakage of a mapped design at set probabilities
# ------------------------------------------------------------------------------

namespace eval leakage {}

# ------------------------------------------------------------------------------

proc leakage::setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "leakage: environment variable $name is not set"
  }
  return $::env($name)
}

# ------------------------------------------------------------------------------

proc leakage::require_file {name path} {
  if {![file isfile $path] || ![file readable $path]} {
    error "leakage: $name file $path cannot be read"
  }
}

# ------------------------------------------------------------------------------

# One net and its probability of being high per line, as foldleak writes them.
proc leakage::read_probabilities {path} {
  set handle [open $path r]
  set lines [split [read $handle] "\n"]
  close $handle

  set probabilities [dict create]
  set number 0
  foreach line $lines {
    incr number
    set text [string trim $line]
    if {$text eq "" || [string index $text 0] eq "#"} {
      continue
    }
    if {[llength $text] != 2} {
      error "leakage: $path line $number: expected a net and a probability: $text"
    }
    lassign $text net value
    if {![string is double -strict $value] || $value < 0.0 || $value > 1.0} {
      error "leakage: $path line $number: probability $value of $net is not within 0 to 1"
    }
    if {[dict exists $probabilities $net]} {
      error "leakage: $path line $number: net $net is given twice"
    }
    dict set probabilities $net $value
  }
  if {[dict size $probabilities] == 0} {
    error "leakage: $path holds no probability"
  }
  return $probabilities
}

# ------------------------------------------------------------------------------

proc leakage::probability_of {probabilities net where} {
  if {![dict exists $probabilities $net]} {
    error "leakage: no probability for net $net ($where)"
  }
  return [dict get $probabilities $net]
}

# ------------------------------------------------------------------------------

# OpenSTA carries probabilities along timing arcs, and a leakage-only library has
# none, so every instance pin is set here. Otherwise a net driven by a cell is
# taken at 0.5 and a latch output follows its data.
proc leakage::set_probabilities {probabilities} {
  foreach port [all_inputs] {
    set name [get_full_name $port]
    set value [probability_of $probabilities $name "input $name"]
    set_power_activity -input_ports $port -density 0 -duty $value
  }

  foreach instance [get_cells *] {
    foreach pin [get_pins -of_objects $instance] {
      # a latch's IQ and IQN are internal pins without a net
      if {[get_property $pin direction] eq "internal"} {
        continue
      }
      set where "pin [get_full_name $pin]"
      set net [get_nets -of_objects $pin]
      if {$net eq "" || $net eq "NULL"} {
        error "leakage: $where is not connected"
      }
      set value [probability_of $probabilities [get_full_name $net] $where]
      set_power_activity -pins $pin -density 0 -duty $value
    }
  }
}

# ------------------------------------------------------------------------------

proc leakage::run {lib netlist top probabilities report} {
  require_file LIB           $lib
  require_file NETLIST       $netlist
  require_file PROBABILITIES $probabilities
  if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {
    error "leakage: TOP $top is not a plain module name"
  }
  file delete -force $report
  file mkdir [file dirname $report]

  # design
  read_liberty $lib
  read_verilog $netlist
  link_design $top

  # probabilities
  set_probabilities [read_probabilities $probabilities]

  # total, then every instance, as two JSON documents
  sta::redirect_file_begin $report
  report_power -format json -digits 6
  report_power -instances [get_cells *] -format json -digits 6
  sta::redirect_file_end
}

# ------------------------------------------------------------------------------

leakage::run [leakage::setting LIB]           \
             [leakage::setting NETLIST]       \
             [leakage::setting TOP]           \
             [leakage::setting PROBABILITIES] \
             [leakage::setting REPORT]
