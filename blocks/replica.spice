* replica: clock-tree and output-driver replica with pad termination
.subckt replica in en padp padn vdd vss
* clock-tree replica
* 1u/2u per level, the tree scaled by half with its wire
XMT1N t1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1P t1 in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2N t2 t1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2P t2 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3N t3 t2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3P t3 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4N tree t3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4P tree t3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase splitter
* an always-on transmission gate in the true branch stands in for the first inverter of the complement branch
XMSN1 sn1 tree vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP1 sn1 tree vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN2 sn2 sn1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 sn2 sn1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGN sp1 vdd tree vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGP sp1 vss tree vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSN3 sp2 sp1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP3 sp2 sp1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pair aligns the two phases
* half the splitter inverters, so it aligns without fighting
XMXN1 sp2 sn2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXP1 sp2 sn2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXN2 sn2 sp2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXP2 sn2 sp2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pre-drivers
* taper 1-2-3 toward the driver
XMPN1 sp3 sp2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP1 sp3 sp2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPN2 prep sp3 xprep vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPP2 prep sp3 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* enable: with en low both pre-drivers go high, both pads pull low and the divider carries no current
* static stack device, 2x the signal device keeps its drop small; the pull-up only holds prep high
XMPN3 xprep en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMPP3 prep en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNN1 sn3 sn2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1 sn3 sn2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNN2 pren sn3 xpren vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNP2 pren sn3 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNN3 xpren en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMNP3 pren en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pad drivers
* well below the series resistor in on-resistance, PMOS 2.5x so padp and padn cross together
XMDPN dp prep vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDPP dp prep vdd vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMDNN dn pren vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDNP dn pren vdd vdd sg13_lv_pmos w=15u l=0.13u as=5.1p ad=5.1p ps=30.68u pd=30.68u

* series and termination resistors
* 4.2 kohm series and 6.6 kohm across: 0.5 V swing a leg into the receiver copy. Three times the first
* divider's impedance, for power: 1.2 V across it drew 0.24 mA.
XRSP dp padp vss rppd w=1u l=16.5u
XRSN dn padn vss rppd w=1u l=16.5u
XRD padp padn vss rppd w=1u l=25.5u

* speed-up capacitors across the series resistors
* Through about 1 kohm alone, the copy's own input capacitance and its kick-back from the amplifier
* made the pad edges slow, and the copy ran 19 to 30 ps behind the input receiver fed from CK's 50 ohm.
* About 46 fF, a little above the value that matches the resistive divider, gives the pads a low
* impedance during the edge with a small overshoot. The copy then stays within 6 ps of the input receiver.
* The match sets series R times C equal to the pad's R times C, a ratio of the divider's resistors, so the
* capacitors stay at 46 fF with the divider at three times the impedance.
XCSP dp padp cap_cmim w=5.5u l=5.5u
XCSN dn padn cap_cmim w=5.5u l=5.5u

* scaled pad loads
XCPP padp vss cap_cmim w=3.5u l=3.5u
XCPN padn vss cap_cmim w=3.5u l=3.5u

* trim on the complement branch, matches the transmission gate's delay
XCT sn1 vss cparasitic c=2f

* wire loads
XCW1 t1 vss cparasitic c=15f
XCW2 t2 vss cparasitic c=15f
XCW3 t3 vss cparasitic c=15f
XCW4 tree vss cparasitic c=15f
XCW5 padp vss cparasitic c=3f
XCW6 padn vss cparasitic c=3f
.ends replica
