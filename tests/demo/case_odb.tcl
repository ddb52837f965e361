# Run as: openroad -no_init -no_splash -exit case_odb.tcl, with CASE_VERILOG, CASE_ODB, CASE_LEFS in the environment.
foreach lef $::env(CASE_LEFS) {
  read_lef $lef
}
read_verilog $::env(CASE_VERILOG)
link_design weftpad_demo
write_db $::env(CASE_ODB)
