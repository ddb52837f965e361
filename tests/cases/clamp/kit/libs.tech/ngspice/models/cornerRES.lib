* Typical
.LIB res_typ
  .param rsh_rhigh = 5000
  .param rsh_rppd  = 260.0

.include resistors_mod.lib
.ENDL res_typ

* Best Case
.LIB res_bcs
  .param rsh_rhigh = 4000
  .param rsh_rppd  = 234.0

.include resistors_mod.lib
.ENDL res_bcs

* Worst Case
.LIB res_wcs
  .param rsh_rhigh = 6000
  .param rsh_rppd  = 286.0

.include resistors_mod.lib
.ENDL res_wcs
