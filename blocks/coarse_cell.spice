* coarse_cell: current-starved NAND-NAND delay unit with a 2-bit load trim
.subckt coarse_cell in out en b0 b1 nbias pbias vdd vss
Xfirst in en mid nbias pbias vdd vss coarse_cell_nand
Xsecond mid en out nbias pbias vdd vss coarse_cell_nand

* equal trim on both outputs, so each edge sees one pull-up and one pull-down through the same load
Xtrim_mid mid b0 b1 vss coarse_cell_trim
Xtrim_out out b0 b1 vss coarse_cell_trim

* mid wire, estimated
XCW1 mid vss cparasitic c=0.5f
.ends coarse_cell

* starved NAND, signal input a, enable b
.subckt coarse_cell_nand a b y nbias pbias vdd vss
* 9.5x the pbias diode of bias_gen, same length: a fifth above the nmos side, which evens rise and fall with the tap load
XMPS py pbias vdd vdd sg13_lv_pmos w=19u l=0.2u ng=2 as=6.46p ad=3.23p ps=39.36u pd=19.68u
* 2x the nmos for about equal strength
XMPA y a py vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* enable pull-up only holds the output high, minimum to keep the output light
XMPB y b py vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* with XMPA about 5 fF of input, the largest share of a tap's load
XMNA y a x1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* static gate, so 4x the signal device costs no input load and keeps the stack drop small
XMNB x1 b x2 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
* 8x the nbias diode of bias_gen, same length
XMNS x2 nbias vss vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
.ends coarse_cell_nand

* switched load of one output: b0 adds A, b1 adds B, both add A, B and C
.subckt coarse_cell_trim node b0 b1 vss
* on both outputs, A adds about 65 ps to the cell, B about 130 ps, all three about 260 ps (typical)
XCA node bot_a cap_cmim w=2.2u l=2.2u
XCB node bot_b cap_cmim w=3.9u l=3.9u
XCC node bot_c cap_cmim w=3.2u l=3.2u
* bottom-plate switches sized with their capacitor; off, they float the plate and leave their junction
XSA bot_a b0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB bot_b b1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* C needs both bits, so its switch is a series pair
XSC0 bot_c b0 mid_c vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSC1 mid_c b1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends coarse_cell_trim
