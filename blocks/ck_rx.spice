* ck_rx: self-biased complementary CK receiver
.subckt ck_rx inp inn en out vdd vss

* enable inverter
* minimum, static
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pairs
* 4u/8u: about 90 uA at a 0.6 V common mode, ampn/ampp edges near 60 ps
XMN1 ampn inp ns vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 ampp inn ns vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 ampn inp ps vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 ampp inn ps vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tails biased from the output common mode
* 2x the pair: keeps the tail drop under 0.1 V at a 0.6 V gate
XMN3 ns cm nf vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3 ps cm pf vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* enable switches
* 2x the tail: a few mV drop
XMN4 nf en vss vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMP4 pf enb vdd vdd sg13_lv_pmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* standby pull-ups, one on each side for equal loading
* minimum: only hold the nodes with the tails off
XMP5 ampn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP6 ampp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverter and its matching dummy
* 3u/6u: drives about 15 fF of mux, buffer and detector inputs plus the wire
XMN7 out ampn vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP7 out ampn vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN8 dummy ampp vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP8 dummy ampp vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* common-mode sense
* 20 kohm each: light load on the amplifier outputs
XR1 ampn cm vss rhigh w=0.5u l=7.4u
XR2 ampp cm vss rhigh w=0.5u l=7.4u

* wire loads
XCW1 ampn vss cparasitic c=1f
XCW2 ampp vss cparasitic c=1f
XCW3 out vss cparasitic c=6f
XCW4 dummy vss cparasitic c=6f
.ends ck_rx
