* ck_buf: sampler and logic clock buffer, and its input-stage dummy
.subckt ck_buf in out vdd vss
* input stage, kept small to load the receiver lightly
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* fanout 4
XMN2 out mid vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* clock wire to 8 samplers and the logic
XCW1 mid vss cparasitic c=0.5f
XCW2 out vss cparasitic c=15f
.ends ck_buf

* exact copy of the input stage with its fanout, for the receiver copy
.subckt ck_buf_dummy in vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 out mid vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCW1 mid vss cparasitic c=0.5f
XCW2 out vss cparasitic c=15f
.ends ck_buf_dummy
