.model sg13_lv_nmos_case nmos
+ cjorbot = '0.001*sg13g2_lv_nmos_cjorbot' cjorsti = '1e-11*sg13g2_lv_nmos_cjorsti'
.model sg13_lv_pmos_case pmos
