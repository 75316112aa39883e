* ck_buf: sampler and logic clock buffer, and its input-stage dummy
.subckt ck_buf in out vdd vss
* input stage
* 2u/4u: about a fifth of the output stage, and a light load on the receiver
XMN1 mid in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* output stage
* 10u/20u: 16 sampler clocks (about 75 fF) plus wire at near 60 ps edges
XMN2 out mid vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP2 out mid vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* wire loads
XCW1 mid vss cparasitic c=1f
XCW2 out vss cparasitic c=15f
.ends ck_buf

* the input stage's gates for the receiver copy, drains on their own rails so nothing switches
* 2u/4u as ck_buf's input stage; 2 fF stands in for the share of the gate-drain capacitance that the
* real stage's switching mid adds
.subckt ck_buf_dummy in vdd vss
XMN1 vss in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 vdd in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCM in vss cparasitic c=2f
.ends ck_buf_dummy
