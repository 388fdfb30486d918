.LIB mos_tt
.ENDL mos_tt
