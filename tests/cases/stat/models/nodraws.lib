.subckt lv_cell d g s b
.param mc_inside = 'gauss(1, 0.1, 1)'
.ends lv_cell
