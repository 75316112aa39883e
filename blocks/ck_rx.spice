* ck_rx: self-biased complementary CK receiver
.subckt ck_rx inp inn en out outb vdd vss

* enable inverter
* minimum, static
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pairs
* 6u/12u, folded to keep the drain junctions on ampn and ampp small. Longer pairs gave no less
* spread between receivers.
XMN1 ampn inp ns vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMN2 ampp inn ns vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMP1 ampn inp ps vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
XMP2 ampp inn ps vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u

* tails biased from the output common mode
* Biasing the tails from one side, as in the classic Bazes stage, swung the bias by 0.5 V each cycle and slowed the amplifier about twofold.
* The tails are made strong, at twice minimum length, so that the input pairs (gates at the fixed CK
* levels) set the delay rather than the tail current at half the supply. This cuts the rising
* edge's supply coefficient from about -3.6 to -1.4, and the tails' own mismatch drops out of the
* skew between receivers. Wider tails gain little.
XMN3 ns cm nf vss sg13_lv_nmos w=28u l=0.26u ng=8 as=5.95p ad=4.76p ps=38.4u pd=30.72u
XMP3 ps cm pf vdd sg13_lv_pmos w=64u l=0.26u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u

* enable switches
* about half the tails' resistance
XMN4 nf en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMP4 pf enb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u

* standby pull-ups, one on each side for equal loading
* minimum: only hold the nodes with the tails off
XMP5 ampn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP6 ampp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters, one on each side
* 5u/7u for about 40 fF of mux, buffer, detector and wire on each output. The pmos share sets the switching point on
* ampn so that rising and falling delays stay within 11 ps of each other at every corner.
XMN7 out ampn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u
XMP7 out ampn vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u
XMN8 outb ampp vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u
XMP8 outb ampp vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u

* cross-coupled pair between out and outb
* The amplifier's output common mode follows the input common mode, which moves a single-ended
* threshold crossing. Coupling the two outputs puts the edge near the differential crossing and
* halves the delay shift for a 30 mV input common-mode step, at about 10 ps of delay.
* 1.2u/1.6u: about a quarter of the output inverters
XMN9 outb out xf vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP9 outb out xh vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN10 out outb xf vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP10 out outb xh vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* Standby holds both amplifier outputs high, so out and outb are both low. The pair is switched
* off there to avoid a fight between outb's inverter and the pair.
* 2x the pair, shared by both halves
XMN11 xf en vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMP11 xh enb vdd vdd sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* common-mode sense
* 20 kohm each, in rppd: the 5 % sheet mismatch of small rhigh resistors moved cm in opposite
* directions on the two half cycles and gave the largest share of the skew between receivers.
XR1 ampn cm vss rppd w=0.5u l=38u
XR2 ampp cm vss rppd w=0.5u l=38u
* About 100 fF keeps only the average of cm, so a resistor mismatch no longer alternates the tail
* bias. cm settles within about 12 ns of en rising, well inside the wake count.
XCcm cm vss cap_cmim w=8u l=8u

* wire loads
XCW1 ampn vss cparasitic c=2f
XCW2 ampp vss cparasitic c=2f
XCW3 out vss cparasitic c=6f
XCW4 outb vss cparasitic c=6f
.ends ck_rx
