* typical fck=600000000.0
.lib cornerMOSlv.lib mos_tt
