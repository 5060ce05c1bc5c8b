* no_toxo_parm.lib    an NMOS model card that gives no oxide thickness
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ epsroxo       =  3.9                         nsubo         =  1.0483e+23
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ epsroxo       =  3.9                         toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'
