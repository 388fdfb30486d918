.LIB relative
  .param relative_spread = 0.01
  .subckt sg13_lv_nmos d g s b
  + w=0.35u l=0.34u ng=1 m=1 mm_ok=1
  Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
  + w='agauss(w, 4e-9, 1)' l='agauss(l, 2e-9, 1)'
  + factuo='gauss(1.5, 0.01, 1)'
  + delvto='gauss(0.5, relative_spread, (mm_ok != 1 ? 0 : 1))'
  .ends
  .include pmos.lib
.ENDL relative

.LIB branches
  .subckt sg13_lv_nmos d g s b
  + w=0.35u l=0.34u ng=1 m=1 mm_ok=1
  .if (m == 1)
      Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
        + w='agauss(w, 4e-9, 1)' l='agauss(l, 2e-9, 1)'
        + factuo='agauss(1, 0.005/sqrt(m*l*w*1e12), 1)'
        + delvto='agauss(0, 0.0039/sqrt(m*l*w*1e12), 1)'
  .else
      Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
        + delvto='agauss(0, 0.0040/sqrt(m*l*w*1e12), 1)'
  .endif
  .ends
  .include pmos.lib
.ENDL branches

.LIB nopmos
  .subckt sg13_lv_nmos d g s b
  Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
  + w='agauss(w, 4e-9, 1)' l='agauss(l, 2e-9, 1)'
  + factuo='agauss(1, 0.005, 1)' delvto='agauss(0, 0.0039, 1)'
  .ends
.ENDL nopmos

.LIB nowidth
  .subckt sg13_lv_nmos d g s b
  Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
  + l='agauss(l, 2e-9, 1)'
  + factuo='agauss(1, 0.005, 1)' delvto='agauss(0, 0.0039, 1)'
  .ends
  .include pmos.lib
.ENDL nowidth
