* coarse_cell: starved NAND into the trimmed node, full-swing NAND onto the tap
.subckt coarse_cell in out en b0 b1 nbias pbias vdd vss
Xfirst in en mid nbias pbias vdd vss coarse_cell_nand
Xtrim mid b0 b1 vss coarse_cell_trim

* output NAND, not starved, so every tap gets a sharp edge whatever the band
* 4u pmos against the 4u/8u stack: switches near half the supply on the slow mid ramp, rise and fall equal in band 0
XMPA out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* enable pull-up only holds the tap high, minimum
XMPB out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNA out mid x1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* static gate, 2x the signal device keeps its drop small
XMNB x1 en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* mid wire, estimated
XCW1 mid vss cparasitic c=0.5f
.ends coarse_cell

* starved NAND, signal input a, enable b
.subckt coarse_cell_nand a b y nbias pbias vdd vss
* 4x the pbias diode of bias_gen, same length; long for output resistance
XMPS py pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=31.36u pd=20.68u
* 4u: the pmos path is stack-limited below this, which slowed falling taps
XMPA y a py vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* enable pull-up only holds mid high, minimum to keep mid light
XMPB y b py vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* with XMPA about 9 fF on the tap, the largest share of its load
XMNA y a x1 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* static gate, wide so the stack drop stays small
XMNB x1 b x2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* 5x the nbias diode of bias_gen, same length; sized with XMPS for equal rise and fall in every band
XMNS x2 nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
.ends coarse_cell_nand

* switched load of mid: b0 adds A, b1 adds B, both add A, B and C
.subckt coarse_cell_trim node b0 b1 vss
* about 3.8, 7.9 and 7.3 fF: band steps near 1, 1.15, 1.2 and 1.45 times band 0 (typical)
XCA node bot_a cap_cmim w=1.6u l=1.6u
XCB node bot_b cap_cmim w=2.3u l=2.3u
XCC node bot_c cap_cmim w=2.2u l=2.2u
* bottom-plate switches sized with their capacitor; off, they float the plate and leave their junction
XSA bot_a b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB bot_b b1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* C needs both bits, so its switch is a series pair
XSC0 bot_c b0 mid_c vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC1 mid_c b1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends coarse_cell_trim
