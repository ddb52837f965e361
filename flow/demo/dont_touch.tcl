# The flow removes and resizes buffers from the floorplan on, so every row cell of the library is
# held before it starts. The mark is stored in the database and read again by the later stages.
set row_cells [get_cells -filter "ref_name =~ wp_*" *]
if { [llength $row_cells] == 0 } {
  error "dont_touch: the synthesised netlist holds no wp_* instance"
}

# global_connect skips dont_touch instances, so the supply pins are joined first, by the platform's rules
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $row_cells

# check in the database
set held 0
set loose {}
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match wp_* [[$inst getMaster] getName]] } {
    continue
  }
  set supplies {}
  foreach pin {VDD VSS} {
    set net [[$inst findITerm $pin] getNet]
    if { $net ne "NULL" } {
      lappend supplies [$net getName]
    }
  }
  if { [$inst isDoNotTouch] && $supplies eq {VDD VSS} } {
    incr held
  } else {
    lappend loose "[$inst getName] ($supplies)"
  }
}
if { [llength $loose] > 0 } {
  error "dont_touch: not marked or not on VDD and VSS: $loose"
}
puts "dont_touch: $held wp_* instances marked before the floorplan, supplies joined"
