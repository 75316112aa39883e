* rail_ldo: linear regulator from vdd to vdll, a fixed fraction of vdd, with a sleep mode
.subckt rail_ldo en sleep vdll vdd vss

* enables: run = en and not sleep
XMEP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP1 run_p sleep vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRP2 run enb run_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRN1 run sleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN2 run enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference: 5/8 of vdd from a divider of 150k units, then a 300k and 5.8 pF low-pass at about 50 kHz
* 1 uA; rhigh, so that both dividers share one sheet and their ratio holds over the corners
XMRS rtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRR1 rtop rr1 vss rhigh w=0.5u l=50.7u
XRR2 rr1 rr2 vss rhigh w=0.5u l=50.7u
XRR3 rr2 rdiv vss rhigh w=0.5u l=50.7u
XRR4 rdiv rr4 vss rhigh w=0.5u l=50.7u
XRR5 rr4 rr5 vss rhigh w=0.5u l=50.7u
XRR6 rr5 rr6 vss rhigh w=0.5u l=50.7u
XRR7 rr6 rr7 vss rhigh w=0.5u l=50.7u
XRR8 rr7 vss vss rhigh w=0.5u l=50.7u
XRF1 rdiv rf1 vss rhigh w=0.5u l=50.7u
XRF2 rf1 vref vss rhigh w=0.5u l=50.7u
* 12 fF/um2 at 0.75 V of gate: 5.8 pF
XCF vss vref vss vss sg13_lv_nmos w=24u l=20u ng=2 as=8.16p ad=4.08p ps=24.68u pd=24.68u

* feedback: 3/4 of vdll, so vdll is (5/8)/(3/4) = 5/6 of vdd; 4 units of 125k, 2 uA
* the input pair then sits at 0.75 V and leaves the pass gate room to fall to 0.5 V at slow, full load
XRB1 vdll vfb vss rhigh w=0.5u l=42.3u
XRB2 vfb rb2 vss rhigh w=0.5u l=42.3u
XRB3 rb2 rb3 vss rhigh w=0.5u l=42.3u
XRB4 rb3 fbs vss rhigh w=0.5u l=42.3u
* opens when en is low, so vdll can be pulled down
XMFS fbs en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* feed-forward across the top unit, a zero near 13 MHz against the pair's input
XCFF vdll vfb cap_cmim w=8u l=8u

* amplifier bias: 2 uA from a resistor, alive in sleep, cut only when en is low
XMBS bsrc enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRBIAS bsrc nb vss rhigh w=0.5u l=135u
* gm/ID about 12 at 2 uA; l=1u for the mirror's match
XMBD nb nb vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail: a 1 uA device always on, and 32 uA more through a switch that sleep opens
XMTS tail nb vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTM tailm nb vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* wide, so its drop stays a few mV
XMTW tail run tailm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, gm/ID about 20 at 16 uA each
* vfb on the mirror's diode side: a high vdll raises the pass gate
XMIA mir vfb tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=13.36u pd=8.68u
XMIB pgate vref tail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=13.36u pd=8.68u
* pmos mirror load from vdd, so the pass gate follows vdd at 10 MHz
XMLA mir mir vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB pgate mir vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pass gate compensation to vdd: 100k and 2.4 pF, a zero near 0.7 MHz
* The capacitor must swing with the gate between sleep and full load (about 0.23 V at slow), so it is kept
* small: 8 pF behind 20k took over 100 ns to follow at the amplifier's current.
XRZ pgate pz vss rhigh w=0.5u l=34u
XCZ vdd pz vdd vdd sg13_lv_pmos w=14.5u l=14.5u as=4.93p ad=4.93p ps=29.68u pd=29.68u

* pass device: 1.2 mA with 0.19 V across it at slow, gate near 0.6 V
* Minimum length: its gate follows the amplifier faster, and the rejection at slow rose from 20 to 27 dB
* against 400/0.2 um.
XMP vdll pgate vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30 as=54.4p ad=51p ps=330.88u pd=310.2u

* off: pass gate to vdd, vdll to vss
XMOP pgate en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOD vdll enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling, 220 pF at 12 fF/um2; 4 um fingers keep the channel's own RC near 0.1 ns
XCD vss vdll vss vss sg13_lv_nmos w=4500u l=4u ng=450 as=768.4p ad=765p ps=4673.68u pd=4653u
.ends rail_ldo
