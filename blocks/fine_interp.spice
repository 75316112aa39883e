* fine_interp: tap select onto three group nodes a side, merged onto a bus a side, 8-unit phase mixer on the output
.subckt fine_interp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ se0 se1 se2 se3 se4 se5 se6 se7 se8
+ so0 so1 so2 so3 so4 so5 so6 so7
+ w0 w1 w2 w3 w4 w5 w6 w7
+ b0 b1 out vdd vss

* even select, taps 0 6 12 / 2 8 14 / 4 10 16 onto groups e0 e1 e2
Xse0 t0 se0 e0 vdd vss fine_interp_select
Xse3 t6 se3 e0 vdd vss fine_interp_select
Xse6 t12 se6 e0 vdd vss fine_interp_select
Xse1 t2 se1 e1 vdd vss fine_interp_select
Xse4 t8 se4 e1 vdd vss fine_interp_select
Xse7 t14 se7 e1 vdd vss fine_interp_select
Xse2 t4 se2 e2 vdd vss fine_interp_select
Xse5 t10 se5 e2 vdd vss fine_interp_select
Xse8 t16 se8 e2 vdd vss fine_interp_select
Xke0 se0 se3 se6 e0 vdd fine_interp_keeper
Xke1 se1 se4 se7 e1 vdd fine_interp_keeper
Xke2 se2 se5 se8 e2 vdd fine_interp_keeper

* odd select, taps 1 7 13 / 3 9 15 / 5 11 onto groups o0 o1 o2, and a disabled cell so o2 carries three drains like every group
Xso0 t1 so0 o0 vdd vss fine_interp_select
Xso3 t7 so3 o0 vdd vss fine_interp_select
Xso6 t13 so6 o0 vdd vss fine_interp_select
Xso1 t3 so1 o1 vdd vss fine_interp_select
Xso4 t9 so4 o1 vdd vss fine_interp_select
Xso7 t15 so7 o1 vdd vss fine_interp_select
Xso2 t5 so2 o2 vdd vss fine_interp_select
Xso5 t11 so5 o2 vdd vss fine_interp_select
Xso_dummy vss vss o2 vdd vss fine_interp_select
Xko0 so0 so3 so6 o0 vdd fine_interp_keeper
Xko1 so1 so4 so7 o1 vdd fine_interp_keeper
Xko2 so2 so5 vss o2 vdd fine_interp_keeper

* merge each side's groups and drive its bus to the units
Xme e0 e1 e2 ea vdd vss fine_interp_merge
Xmo o0 o1 o2 oa vdd vss fine_interp_merge

* mixer, unit k on the odd bus when wk is high
Xunit0 ea oa w0 out vdd vss fine_interp_unit
Xunit1 ea oa w1 out vdd vss fine_interp_unit
Xunit2 ea oa w2 out vdd vss fine_interp_unit
Xunit3 ea oa w3 out vdd vss fine_interp_unit
Xunit4 ea oa w4 out vdd vss fine_interp_unit
Xunit5 ea oa w5 out vdd vss fine_interp_unit
Xunit6 ea oa w6 out vdd vss fine_interp_unit
Xunit7 ea oa w7 out vdd vss fine_interp_unit

* band load on the output: 6, 9 and 33 fF in bands 1 to 3, for even steps at the fast corner
Xband b0 b1 load1 load3 vdd vss fine_interp_band
Xload1 out load1 vss fine_interp_load_6f
Xload2 out b1 vss fine_interp_load_3f
Xload3 out load3 vss fine_interp_load_24f

.ends fine_interp

* tap select: tri-state inverter with its enable devices next to the group node
.subckt fine_interp_select tap sel node vdd vss
* static enable inverter, minimum
XMIN selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1u/2u input: the tap load the coarse line is sized for
XMP1 xp tap vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* enable pair in two fingers on a shared drain, half the junction on the group node
XMP2 node selb xp vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XMN2 node sel xn vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u
XMN1 xn tap vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fine_interp_select

* idle group held high, so the unit NANDs see only the selected tap
.subckt fine_interp_keeper s0 s1 s2 node vdd
* minimum, static
XMK0 k0 s0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK1 k1 s1 k0 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2 node s2 k1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends fine_interp_keeper

* mixer unit: a tri-state inverter on each bus, one side enabled
.subckt fine_interp_unit ea oa w out vdd vss
* static weight inverter, minimum
XMIN wb w vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP wb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Weak units: the output's own load integrates both taps' currents, which keeps the steps even
* without a separate mixer node and buffer.
XMEP ep ea vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMEPE out w ep vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMENE out wb en vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMEN en ea vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMOP op oa vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMOPE out wb op vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMONE out w on vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMON on oa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends fine_interp_unit

* group merge: NAND3 of a side's groups, then the bus driver
.subckt fine_interp_merge g0 g1 g2 bus vdd vss
XMP0 m g0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP1 m g1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2 m g2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN0 m g0 x0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 x0 g1 x1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 x1 g2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP bus m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=6.68u pd=3.34u
XMBN bus m vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.255p ps=3.68u pd=1.84u
.ends fine_interp_merge

* switched load: MIM capacitor with its bottom plate switched to vss
.subckt fine_interp_load_6f node sw vss
XC node bot cap_cmim w=2u l=2u
* 0.9u switch: its RC is short against the output edge
XMS bot sw vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends fine_interp_load_6f

.subckt fine_interp_load_3f node sw vss
XC node bot cap_cmim w=1.41u l=1.41u
* 0.45u switch: its RC is short against the output edge
XMS bot sw vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends fine_interp_load_3f

.subckt fine_interp_load_24f node sw vss
XC node bot cap_cmim w=4u l=4u
* 3.6u switch: its RC is short against the output edge
XMS bot sw vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
.ends fine_interp_load_24f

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
