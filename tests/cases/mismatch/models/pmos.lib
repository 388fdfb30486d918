.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
+ delvto='agauss(0, 0.0022/sqrt(m*l*w*1e12), 1)' factuo='agauss(1, 0.0033/sqrt(m*l*w*1e12), 1)'
+ w='agauss(w, 4e-9, 1)' l='agauss(l, 2e-9, 1)'
.ends
