* fine_interp: tap select onto three group nodes a side, 8-unit phase mixer on the output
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

* mixer, unit k on the odd groups when wk is high
Xunit0 e0 e1 e2 o0 o1 o2 w0 out vdd vss fine_interp_unit
Xunit1 e0 e1 e2 o0 o1 o2 w1 out vdd vss fine_interp_unit
Xunit2 e0 e1 e2 o0 o1 o2 w2 out vdd vss fine_interp_unit
Xunit3 e0 e1 e2 o0 o1 o2 w3 out vdd vss fine_interp_unit
Xunit4 e0 e1 e2 o0 o1 o2 w4 out vdd vss fine_interp_unit
Xunit5 e0 e1 e2 o0 o1 o2 w5 out vdd vss fine_interp_unit
Xunit6 e0 e1 e2 o0 o1 o2 w6 out vdd vss fine_interp_unit
Xunit7 e0 e1 e2 o0 o1 o2 w7 out vdd vss fine_interp_unit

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

* mixer unit: tri-state NAND3 of the three groups on each side, one side enabled
.subckt fine_interp_unit e0 e1 e2 o0 o1 o2 w out vdd vss
* static weight inverter, minimum
XMIN wb w vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP wb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* even half, enabled while w is low
* Weak units: the output's own load integrates both taps' currents, which keeps the steps even
* without a separate mixer node and buffer. 0.7u pull-ups balance rise and fall against the stacks.
XMEP0 ep e0 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMEP1 ep e1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMEP2 ep e2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
* enable pair in two fingers on a shared drain, half the junction on the output
XMEPE out w ep vdd sg13_lv_pmos w=0.7u l=0.13u ng=2 as=0.238p ad=0.119p ps=2.76u pd=1.38u
XMENE out wb en vss sg13_lv_nmos w=0.45u l=0.13u ng=2 as=0.153p ad=0.0765p ps=2.26u pd=1.13u
* Three 0.2u stacks in rotated order, so each group's tap sits at every stack position. In one stack
* the bottom input was up to 25 ps slower than the top one, which bent the coarse steps by group.
XMES00 en e0 es00 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES01 es00 e1 es01 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES02 es01 e2 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES10 en e1 es10 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES11 es10 e2 es11 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES12 es11 e0 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES20 en e2 es20 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES21 es20 e0 es21 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMES22 es21 e1 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* odd half, enabled while w is high
XMOP0 op o0 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMOP1 op o1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMOP2 op o2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMOPE out wb op vdd sg13_lv_pmos w=0.7u l=0.13u ng=2 as=0.238p ad=0.119p ps=2.76u pd=1.38u
XMONE out w on vss sg13_lv_nmos w=0.45u l=0.13u ng=2 as=0.153p ad=0.0765p ps=2.26u pd=1.13u
* rotated stacks as on the even half
XMOS00 on o0 os00 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS01 os00 o1 os01 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS02 os01 o2 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS10 on o1 os10 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS11 os10 o2 os11 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS12 os11 o0 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS20 on o2 os20 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS21 os20 o0 os21 vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMOS22 os21 o1 vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends fine_interp_unit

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
