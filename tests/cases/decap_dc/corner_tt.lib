* corner_tt.lib    one corner section that scales both oxides by one
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
.ENDL mos_tt
