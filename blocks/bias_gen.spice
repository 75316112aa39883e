* bias_gen: beta-multiplier reference and the starving bias of the coarse cells
.subckt bias_gen en nbias pbias vdd vss

* enable inverter, static
XMIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* beta multiplier, K = 4, about 34 uA a branch
* long devices for supply rejection; wide pmos keeps pcore high enough for MN2 to stay saturated at 1.14 V
XMP1 pcore pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XMP2 ncore pcore vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
XMN1 ncore ncore vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 pcore ncore rtop vss sg13_lv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* about 4.3 kohm with its heads
XR1 rtop vss vss rppd w=0.5u l=8u

* start-up: a weak pull-up kicks the core until ncore turns MS2 on
* 0.15u/4u: about 1 uA, which MS2 overrides once the core runs
XMS1 start enb vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 start ncore vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 pcore start ncore vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* core off in standby, minimum
XMKN ncore enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKP pcore en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output mirrors, 1.25x the core
XMO1 nbias pcore vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMO2 pbias ncore vss vss sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* output diodes at the starving length; the cells scale them by 5 (nmos) and 4 (pmos)
XMB nbias nbias nsw vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC pbias pbias psw vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* cut switches, wide so their drop stays a few mV
XMBS nsw en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCS psw enb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* standby parking, minimum: starving devices fully on
XMPK nbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNK pbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decoupling, 150 fF each, pbias to vdd so the pmos gate drive holds under supply ripple
XCN nbias vss cap_cmim w=10u l=10u
XCP vdd pbias cap_cmim w=10u l=10u
.ends bias_gen
