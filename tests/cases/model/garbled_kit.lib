* Mismatch library with its values cut off
.param sg13g2_lv_nmos_delvto_mm  =
.param cap_carea_mm='agauss(1,
