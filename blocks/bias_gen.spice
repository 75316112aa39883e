* bias_gen: beta-multiplier reference whose currents fall a little with supply, and the starving bias of the coarse cells
.subckt bias_gen en nbias pbias vdd vss

* enable inverter, static
XMIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference core, about 20 uA in the MN2 branch
* Half the width and twice the resistor of the first cut: the same current densities at half the current,
* so pcore and g2 sit where they were and the output mirrors keep their diode currents.
* 1 um lengths keep the core nodes at a few ns; 2 to 8 um bought little supply rejection (drain-induced threshold shift)
* wide pmos keeps pcore high enough for MN2 at 1.14 V
XMP1 pcore pcore vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* twice MP1: feeds MN1 and the resistor branch
XMP2 ncore pcore vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMN1 ncore ncore vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4x MN1 at equal current: the loop gain at the operating point is then near zero, so the core settles without ringing
XMN2 pcore g2 vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* gate resistor, MN2 sits one MN1 current times R below ncore
* the silicided part (about 40 %) adds temperature coefficient, so the currents track the corners of the first cut
XR1 ncore rmid vss rppd w=0.5u l=10u
XR2 rmid g2 vss rsil w=0.5u l=300u

* resistor current, half straight from the MN1 mirror
XMN3 g2 ncore vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The other half goes through a copy whose two drains follow the supply (MX into PX, PY into NY). Their output
* conductance raises the resistor current with supply, which lowers the core current. Taking all of it this way rang
* (loop gain 1.2 near 200 MHz); half gives 0.4.
XMX px ncore vss vss sg13_lv_nmos w=0.25u l=1u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XPX px px vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPY ny px vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNY ny ny vss vss sg13_lv_nmos w=0.25u l=1u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XNZ g2 ny vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up: a pull-up on start kicks pcore into ncore until ncore turns MS2 on
* about 5 uA and a 1 um kick device: the core is up 10 to 20 ns after en, against about 100 ns before
XMS1 start enb vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2 start ncore vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 pcore start ncore vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* core off in standby
* 4u, so each wins against the whole core at its strongest (MN2 or MP2 fully on). At minimum size they
* lost at slow transistors with bcs passives and the core stayed latched at 352 uA.
XMKN ncore enb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKP pcore en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKX px en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKY ny enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds MS3 off, else pcore and ncore could conduct through it in standby
XMKS start enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output mirrors, each carrying its diode current and the share below
XMO1 nbias pcore vdd vdd sg13_lv_pmos w=22.4u l=1u ng=6 as=5.077p ad=3.808p ps=32.59u pd=24.44u
* from MN2's gate, the lowest overdrive in the core, so it stays saturated on pbias at the slow corner
* 15u puts the pbias diode about a quarter above the share that balanced rise and fall. Falling taps then
* lead rising ones at every corner, which the duty aligner needs because it can only delay falling edges.
XMO2 pbias g2 vss vss sg13_lv_nmos w=15u l=1u ng=6 as=3.4p ad=2.55p ps=22.72u pd=17.04u

* supply-proportional share, a third of the diode current at typical
* A resistor current from the supply is mirrored out of nbias and into pbias, quarter-size, and cut in standby.
* rhigh, whose negative temperature coefficient narrows the share's spread over the corners (0.25 to 0.5).
XSWN sa enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSN sa sn vss rhigh w=0.5u l=56u
XNSD sn sn vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSK nbias sn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u
XPSD sp sp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
XRSP sp sb vss rhigh w=0.5u l=50u
XSWP sb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSK pbias sp vdd vdd sg13_lv_pmos w=8u l=1u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u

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
