.param mc_lv_nmos_loop = 'gauss(1, 0.1, 1)'
.include loop.lib
