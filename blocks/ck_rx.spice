* ck_rx: self-biased complementary CK receiver
.subckt ck_rx inp inn en out vdd vss

* enable inverter
* minimum, static
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pairs
* 4u/8u: wider pairs were no faster into the output inverter and cost current
XMN1 ampn inp ns vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 ampp inn ns vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 ampn inp ps vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 ampp inn ps vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tails biased from the output common mode
* Biasing the tails from one side, as in the classic Bazes stage, swung the bias by 0.5 V each cycle and slowed the amplifier about twofold.
* 2x the pair: 65 mV across each tail at a 0.6 V input common mode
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

* output inverters, one on each side
* 2.5u/5u: a larger inverter loads ampn more than it gains on the 30 fF of mux, buffer and detector inputs
XMN7 out ampn vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP7 out ampn vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMN8 outb ampp vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP8 outb ampp vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cross-coupled pair between out and outb
* The amplifier's output common mode follows the input common mode, which moves a single-ended
* threshold crossing. Coupling the two outputs puts the edge near the differential crossing and
* halves the delay shift for a 30 mV input common-mode step, at about 10 ps of delay.
* 0.8u/1.6u: a third of the output inverters
XMN9 outb out xf vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP9 outb out xh vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN10 out outb xf vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP10 out outb xh vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* Standby holds both amplifier outputs high, so out and outb are both low. The pair is switched
* off there to avoid a fight between outb's inverter and the pair.
* 2x the pair, shared by both halves
XMN11 xf en vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP11 xh enb vdd vdd sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* common-mode sense
* 20 kohm each: light load on the amplifier outputs
XR1 ampn cm vss rhigh w=0.5u l=7.4u
XR2 ampp cm vss rhigh w=0.5u l=7.4u

* wire loads
XCW1 ampn vss cparasitic c=1f
XCW2 ampp vss cparasitic c=1f
XCW3 out vss cparasitic c=6f
XCW4 outb vss cparasitic c=2f
.ends ck_rx
