* duty_adj: falling edge delayed by a 5-bit code, rising edge fixed
.subckt duty_adj in d0 d1 d2 d3 d4 out vdd vss

* rising path: inb falls, the output NAND pulls up
* 3u/3u input: with the falling path, about the load of the two mux inputs that ck_out drove before
XMRN rn in vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMRP inb in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* About 0.4 kohm and 2 fF slow the fall of inb toward the pace of x at code 0. The falling edge can
* only be delayed here, so what it trails by at code 0 (17 to 41 ps over the corners) must come off the line.
XRR inb rn vss rppd w=0.5u l=0.8u
XCR inb vss cap_cmim w=1.2u l=1.2u

* falling path: x charges through the resistor into the selected units
* 5u: the resistor, not the switch, sets the charge rate
XMFP xp in vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* about 1 kohm: 8 ps a unit at typical
XRF xp x vss rppd w=0.5u l=1.6u
* 2u: empties all 31 units within half a 600 MHz period; wider delayed x's rise by fighting the resistor
XMFN x in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* binary-weighted units on x
Xu0 x d0 vss duty_adj_unit
Xu1a x d1 vss duty_adj_unit
Xu1b x d1 vss duty_adj_unit
Xu2a x d2 vss duty_adj_unit
Xu2b x d2 vss duty_adj_unit
Xu2c x d2 vss duty_adj_unit
Xu2d x d2 vss duty_adj_unit
Xu3a x d3 vss duty_adj_unit
Xu3b x d3 vss duty_adj_unit
Xu3c x d3 vss duty_adj_unit
Xu3d x d3 vss duty_adj_unit
Xu3e x d3 vss duty_adj_unit
Xu3f x d3 vss duty_adj_unit
Xu3g x d3 vss duty_adj_unit
Xu3h x d3 vss duty_adj_unit
Xu4a x d4 vss duty_adj_unit
Xu4b x d4 vss duty_adj_unit
Xu4c x d4 vss duty_adj_unit
Xu4d x d4 vss duty_adj_unit
Xu4e x d4 vss duty_adj_unit
Xu4f x d4 vss duty_adj_unit
Xu4g x d4 vss duty_adj_unit
Xu4h x d4 vss duty_adj_unit
Xu4i x d4 vss duty_adj_unit
Xu4j x d4 vss duty_adj_unit
Xu4k x d4 vss duty_adj_unit
Xu4l x d4 vss duty_adj_unit
Xu4m x d4 vss duty_adj_unit
Xu4n x d4 vss duty_adj_unit
Xu4o x d4 vss duty_adj_unit
Xu4p x d4 vss duty_adj_unit

* output NAND, out = in or not x
* 3u pull-up and 4u stack: about 20 fF of mux inputs and wire
XMOP1 out inb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* keeper only, holds out high while inb has risen and x has not
XMOP2 out x vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* x at the foot: with x next to out, its code-dependent fall coupled into the rising edge (6 to 9 ps over codes)
XMON1 out inb mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMON2 mid x vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads: x spans the 31 units
XCW1 x vss cparasitic c=3f
XCW2 out vss cparasitic c=2f
.ends duty_adj

* one unit: MIM capacitor with its bottom plate switched to vss
.subckt duty_adj_unit node sw vss
* about 6.6 fF
XC node bot cap_cmim w=2.1u l=2.1u
* 0.5u: on, short against the charge resistor; off, it floats the plate and leaves its junction
XMS bot sw vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends duty_adj_unit
