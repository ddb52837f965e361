proc fail { message } {
  puts stderr "demo_sta: $message"
  exit 1
}

proc input { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    fail "$name is not set"
  }
  return $::env($name)
}

proc readable { path } {
  if { ![file readable $path] } {
    fail "cannot read $path"
  }
  return $path
}

set odb [readable [input DEMO_ODB]]
set sdc [readable [input DEMO_SDC]]
set spef [readable [input DEMO_SPEF]]
set corners {typ slow}

# libraries of each corner
define_corners {*}$corners
foreach corner $corners {
  set libraries [input DEMO_[string toupper $corner]_LIBS]
  foreach library $libraries {
    if { [catch { read_liberty -corner $corner [readable $library] } message] } {
      fail "read_liberty $library: $message"
    }
  }
}

if { [catch { read_db $odb } message] } {
  fail "read_db $odb: $message"
}
if { [catch { read_sdc $sdc } message] } {
  fail "read_sdc $sdc: $message"
}
set_propagated_clock [all_clocks]

# OpenSTA reads a garbled SPEF with warnings only, so every driver with a load must be annotated
if { [catch { read_spef $spef } message] || !$message } {
  fail "read_spef $spef: $message"
}
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated {}
set counted 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found (\d+) unannotated drivers\.$} $line -> count] } {
    set counted 1
  } elseif { [regexp {^ (\S+)$} $line -> name] } {
    # a pin on no net gives the name NULL
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if { $net ni {"" NULL} && [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1 } {
      lappend unannotated $name
    }
  }
}
if { !$counted } {
  fail "report_parasitic_annotation printed no count of unannotated drivers"
}
if { [llength $unannotated] > 0 } {
  fail "$spef leaves [llength $unannotated] drivers with loads but no parasitics: $unannotated"
}

# row cells and their dont_touch mark
set row_cells 0
set held 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match wp_* [[$inst getMaster] getName]] } {
    incr row_cells
    if { [$inst isDoNotTouch] } {
      incr held
    }
  }
}
puts "row cells: $row_cells wp_* instances, $held of them dont_touch"
puts "parasitics: every driver with a load annotated from $spef"

# operand pins of the generator gates
set operand_pins {}
foreach inst [get_cells -filter "ref_name == wp_gpn_1" *] {
  foreach pin {A A_N B B_N} {
    lappend operand_pins [get_pins [get_full_name $inst]/$pin]
  }
}
if { [llength $operand_pins] == 0 } {
  fail "$odb holds no wp_gpn_1"
}
puts "operand pins: [llength $operand_pins] pins of [expr { [llength $operand_pins] / 4 }] wp_gpn_1"

foreach corner $corners {
  foreach {delay check} {max setup min hold} {
    set paths [find_timing_paths -path_delay $delay -to $operand_pins -scenes $corner -sort_by_slack]
    if { [llength $paths] == 0 } {
      fail "no $check path ends at an operand pin at the $corner corner"
    }
    set worst [lindex $paths 0]
    set slack [format %.3f [get_property $worst slack]]
    set endpoint [get_full_name [get_property $worst endpoint]]
    puts ""
    puts "worst $check check at the operand pins, $corner corner: slack $slack ns at $endpoint"
    report_checks -path_delay $delay -to $operand_pins -scenes $corner -sort_by_slack -format full_clock_expanded \
      -fields {slew capacitance} -digits 3
  }
}
