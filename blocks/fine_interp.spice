* fine_interp: tap select, 8-unit phase mixer and output buffer
.subckt fine_interp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ se0 se1 se2 se3 se4 se5 se6 se7 se8
+ so0 so1 so2 so3 so4 so5 so6 so7
+ w0 w1 w2 w3 w4 w5 w6 w7
+ b0 b1 out vdd vss

* even select, taps 0, 2 .. 16
Xse0 t0 se0 even vdd vss fine_interp_select
Xse1 t2 se1 even vdd vss fine_interp_select
Xse2 t4 se2 even vdd vss fine_interp_select
Xse3 t6 se3 even vdd vss fine_interp_select
Xse4 t8 se4 even vdd vss fine_interp_select
Xse5 t10 se5 even vdd vss fine_interp_select
Xse6 t12 se6 even vdd vss fine_interp_select
Xse7 t14 se7 even vdd vss fine_interp_select
Xse8 t16 se8 even vdd vss fine_interp_select

* odd select, taps 1, 3 .. 15, and a disabled ninth cell so odd carries the same drains as even
Xso0 t1 so0 odd vdd vss fine_interp_select
Xso1 t3 so1 odd vdd vss fine_interp_select
Xso2 t5 so2 odd vdd vss fine_interp_select
Xso3 t7 so3 odd vdd vss fine_interp_select
Xso4 t9 so4 odd vdd vss fine_interp_select
Xso5 t11 so5 odd vdd vss fine_interp_select
Xso6 t13 so6 odd vdd vss fine_interp_select
Xso7 t15 so7 odd vdd vss fine_interp_select
Xso_dummy vss vss odd vdd vss fine_interp_select

* mixer, unit k on the odd input when wk is high
Xunit0 even odd w0 mix vdd vss fine_interp_unit
Xunit1 even odd w1 mix vdd vss fine_interp_unit
Xunit2 even odd w2 mix vdd vss fine_interp_unit
Xunit3 even odd w3 mix vdd vss fine_interp_unit
Xunit4 even odd w4 mix vdd vss fine_interp_unit
Xunit5 even odd w5 mix vdd vss fine_interp_unit
Xunit6 even odd w6 mix vdd vss fine_interp_unit
Xunit7 even odd w7 mix vdd vss fine_interp_unit

* band load on the mixer node, thermometer decoded: 0, 2, 6 and 17 load cells for bands 0 to 3
Xband b0 b1 load1 load3 vdd vss fine_interp_band
Xload0 mix load1 vss fine_interp_load
Xload1 mix load1 vss fine_interp_load
Xload2 mix b1 vss fine_interp_load
Xload3 mix b1 vss fine_interp_load
Xload4 mix b1 vss fine_interp_load
Xload5 mix b1 vss fine_interp_load
Xload6 mix load3 vss fine_interp_load
Xload7 mix load3 vss fine_interp_load
Xload8 mix load3 vss fine_interp_load
Xload9 mix load3 vss fine_interp_load
Xload10 mix load3 vss fine_interp_load
Xload11 mix load3 vss fine_interp_load
Xload12 mix load3 vss fine_interp_load
Xload13 mix load3 vss fine_interp_load
Xload14 mix load3 vss fine_interp_load
Xload15 mix load3 vss fine_interp_load
Xload16 mix load3 vss fine_interp_load

* output buffer
* 1u/2u: part of the mixer load, 3x fan-out to the driver
XMB1N mixb mix vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1P mixb mix vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 3u/6u: two clk_mux inputs, a flip-flop clock and about 10 fF of wire
XMB2N out mixb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMB2P out mixb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* wire loads: select rows span nine cells, the mixer row eight units and the loads
XCW1 even vss cparasitic c=3f
XCW2 odd vss cparasitic c=3f
XCW3 mix vss cparasitic c=5f
XCW4 mixb vss cparasitic c=0.5f
.ends fine_interp

* tap select: tri-state inverter with its enable devices next to the shared node
.subckt fine_interp_select tap sel node vdd vss
* static enable inverter, minimum
XMIN selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1u/2u stack: drives nine drains and eight unit inputs; wider adds drain load about as fast as drive
XMP1 xp tap vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 node selb xp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 node sel xn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 xn tap vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fine_interp_select

* mixer unit: one tri-state inverter from each input, one of them enabled
.subckt fine_interp_unit even odd w mix vdd vss
* static weight inverter, minimum
XMIN wb w vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP wb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.3u/0.6u stacks: weak units, so the band load sets a mixer edge near the tap spacing
XMEP1 xep even vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEP2 mix w xep vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEN2 mix wb xen vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEN1 xen even vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP1 xop odd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMOP2 mix wb xop vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMON2 mix w xon vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMON1 xon odd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends fine_interp_unit

* switched load cell: 12 fF MIM capacitor with its bottom plate switched to vss
.subckt fine_interp_load mix sw vss
XC mix bot cap_cmim w=2.83u l=2.83u
* 0.6u: about 20 ps with 12 fF, short against the mixer edge; off, its junction is the load left in band 0
XMS bot sw vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends fine_interp_load

* band decode: load1 = b0 or b1 (bands 1 to 3), load3 = b0 and b1 (band 3); b1 itself switches the cells added in band 2
.subckt fine_interp_band b0 b1 load1 load3 vdd vss
* static gates, minimum
XMNO1 nor b0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNO2 nor b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPO1 xo b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPO2 nor b1 xo vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 load1 nor vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 load1 nor vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA1 nand b0 xa vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNA2 xa b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA1 nand b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA2 nand b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 load3 nand vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 load3 nand vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends fine_interp_band
