* an inverter and its load capacitor: 1 um2 of gate and junctions a side, 4 um2 of capacitor
.subckt pair in out vdd vss
XMN out in vss vss sg13_lv_nmos w=2u l=0.25u
+ as=0.25p ad=0.25p
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.25p ad=0.25p
XC out vss cap_cmim w=2u l=2u
.ends pair
