.param mc_lv_nmos_vth = 'agauss(0.35, 0.012, num_sigmas)'
.param lv_nmos_vth = mc_lv_nmos_vth
.param mc_lv_pmos_dphibl = 'gauss(dphibl_norm, 0.05, num_sigmas)'
.param lv_pmos_dphibl = mc_lv_pmos_dphibl
.param lv_pmos_dphibw_norm = -1.5
.param mc_lv_pmos_dphibw = 'gauss(lv_pmos_dphibw_norm, 0.1, num_sigmas)'
.param lv_pmos_dphibw = mc_lv_pmos_dphibw
.param lv_res_rsh = 'agauss(1.0, 0.04, 1)'
.param mc_lv_nmos_muew = 'gauss(1.1, 0.03 num_sigmas)'
.param lv_nmos_muew = mc_lv_nmos_muew
.param mc_lv_nmos_ctl = 'gauss(1.2, 0.1, num_sigmas'
.param lv_nmos_ctl = mc_lv_nmos_ctl
.param mc_lv_nmos_themuo = 'gauss(0.9, 0.01, 0)'
.param mc_lv_pmos_rsw1 = 'agauss(0.7, -0.02, 1)'
.param mc_lv_pmos_toxo = 'agauss(1, 0.01, 1, 2)'
.param mc_lv_pmos_cjorbot = 'gauss(lv_pmos_cjorbot_norm, 0.0267, 1)'
.param lv_nmos_twice = 'lv_nmos_vth * 2'

.subckt lv_cell d g s b
.param mc_inside = 'gauss(1, 0.1, 1)'
.include inside_only.lib
Nlv_cell d g s b lv_psp w='agauss(w, 4e-9, 1)'
.ends lv_cell
