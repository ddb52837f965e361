# the cells and arcs of the library named by WEFTPAD_LIBERTY go to the test log
read_liberty $env(WEFTPAD_LIBERTY)
set cells [get_lib_cells */*]
if {[llength $cells] == 0} {
  error "no cell read from $env(WEFTPAD_LIBERTY)"
}
foreach cell $cells {
  report_lib_cell [get_full_name $cell]
}
