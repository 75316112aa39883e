* slow fck=400000000.0
.lib cornerMOSlv.lib mos_tt
