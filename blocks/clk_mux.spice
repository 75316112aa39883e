* clk_mux: matched 2:1 clock select
.subckt clk_mux a b sel y vdd vss
* select inverter, minimum, static
XMSN selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input NAND on a, enabled by selb
* 2u/2.5u input: about the load its drivers were sized with
XMA1 na a xa vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* static enable at twice the signal device, so the stack costs little
XMA2 xa selb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMA3 na a vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* holds na high while b is selected, minimum
XMA4 na selb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input NAND on b, enabled by sel, the same as a
XMB1 nb b xb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 xb sel vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMB3 nb b vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMB4 nb sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output NAND: each pull-down has its own static foot, on for the selected side only
* 5.2u pmos and 3.4u/7u stacks: about 20 fF of next stage and wire, rise and fall equal
XMY1 y na vdd vdd sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u
XMY2 y nb vdd vdd sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u
XMY3 y na ya vss sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMY4 ya selb vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u
XMY5 y nb yb vss sg13_lv_nmos w=3.4u l=0.13u as=1.156p ad=1.156p ps=7.48u pd=7.48u
XMY6 yb sel vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u

XCW1 na vss cparasitic c=1f
XCW2 nb vss cparasitic c=1f
XCW3 y vss cparasitic c=3f
.ends clk_mux
