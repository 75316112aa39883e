* bias_gen: beta-multiplier reference for the coarse cells
.subckt bias_gen en nbias pbias vdd vss

* enable inverter
XMIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pmos mirror
XMP1 pbias pbias ps1 vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 nbias pbias ps2 vdd sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC1 ps1 enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC2 ps2 enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos pair, K = 4
XMN1 nbias nbias ns1 vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 pbias nbias ns2 vss sg13_lv_nmos w=4u l=0.5u ng=4 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMNC1 ns1 en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNC2 ns2 en rtop vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 rtop vss vss rppd w=0.5u l=12u

* start-up
XMS1 start enb vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 start nbias vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 pbias start nbias vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* standby parking
XMPK nbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNK pbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decoupling
XCN nbias vss cap_cmim w=10u l=10u
XCP vdd pbias cap_cmim w=10u l=10u
.ends bias_gen
