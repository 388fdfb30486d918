.LIB forms
  .param dphibl_norm = 0.8
  .param num_sigmas = 2
  .include draws.lib
.ENDL forms

.LIB twice
  .param mc_lv_nmos_vth = 'agauss(0.35, 0.012, 1)'
  .param lv_nmos_vth = mc_lv_nmos_vth
  .param lv_nmos_vth0 = mc_lv_nmos_vth
.ENDL twice

.LIB named
  .param mc_lv_nmos_vth = 'agauss(0.35, 0.012, 1)'
  .param mc_lv_nmos_vth0 = 'agauss(0.30, 0.010, 1)'
  .param lv_nmos_vth = mc_lv_nmos_vth
  .param lv_nmos_vth = mc_lv_nmos_vth0
.ENDL named

.LIB nodraws
  .param dphibl_norm = 0.8
  .param lv_nmos_dphibl = dphibl_norm
  .include nodraws.lib
.ENDL nodraws

.LIB missing
  .param mc_lv_nmos_vth = 'agauss(0.35, 0.012, 1)'
  .include absent.lib
.ENDL missing

.LIB loop
  .include loop.lib
.ENDL loop

.LIB garbled
  .param mc_lv_nmos_vth = 'agauss(0.35, 0.012, 1)
.ENDL garbled

.LIB unknown
  .param mc_lv_nmos_vth = 'agauss(0.35, 0.012, 1)'
  .param lv_nmos_vth = mc_lv_nmos_vht
.ENDL unknown

.LIB unclosed
  .param mc_lv_nmos_vth = 'agauss(0.35, 0.012, 1)'
  .subckt lv_cell d g s b
.ENDL unclosed
