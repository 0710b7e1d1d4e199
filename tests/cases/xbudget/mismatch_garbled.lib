* The stand-in kit with a letter o in place of a zero in sg13g2_hv_nmos_factuo_mm.
.param sg13g2_hv_nmos_delvto_mm  = 0.008
.param sg13g2_hv_nmos_factuo_mm  = 0.0o6
.param sg13g2_hv_nmos_dw_mm      = 2e-9
.param sg13g2_hv_nmos_dl_mm      = 5e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.003
.param sg13g2_hv_pmos_dw_mm      = 4e-9
.param sg13g2_hv_pmos_dl_mm      = 6e-9
