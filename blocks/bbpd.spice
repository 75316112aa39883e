* bbpd: dynamic SR-latch bang-bang phase detector, retimed on the falling edge of ref
.subckt bbpd ref fb en dec vdd vss

* enable inverter
XMENN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMENP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* both inputs low, NOR with its pull-up split into two stacks of swapped order so ref and fb load alike
XMBLN1 both_low ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBLN2 both_low fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBLP1 bl_a ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBLP2 both_low fb bl_a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBLP3 bl_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBLP4 both_low ref bl_b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset width, three inverters at 1.4x minimum length
XMW1N wid1 both_low vss vss sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMW1P wid1 both_low vdd vdd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMW2N wid2 wid1 vss vss sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMW2P wid2 wid1 vdd vdd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMW3N reset_end wid2 vss vss sg13_lv_nmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMW3P reset_end wid2 vdd vdd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset pulse, held on while disabled: pulse_n = !((both_low & reset_end) | enb)
* The pulse reaches the latch state three gates after both inputs are low, while the flop's
* master closes two gates after ref falls, so the decision outlasts the flop's hold time.
XMAN1 pulse_n both_low aoi_n vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAN2 aoi_n reset_end vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAN3 pulse_n enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP1 aoi_p both_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAP2 aoi_p reset_end vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMAP3 pulse_n enb aoi_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset driver: pulse also forces both state gates, reset_n drives the precharge and foot gates (about 15 fF)
XMPB1N pulse pulse_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB1P pulse pulse_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2N reset_n pulse vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPB2P reset_n pulse vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* latch, ref half: precharged low-active node ref_won_n
* The cross devices sit next to the node, so both lower stack nodes start every cycle from the same charge.
* precharge, 2u: the node is back high within a third of the pulse at the slow corner
XMPPR ref_won_n reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross pull-up, 1u: holds the losing node high once the other half has won
XMPXR ref_won_n fb_won_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper, long and weak so the input overrides it at once
XMPKR ref_won_n ref_won vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cross pull-down, 2u for matching
XMNXR ref_won_n fb_won_n ref_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input, 3u at 0.18u for matching. With the cross devices enlarged as well, the decision at the slow
* corner followed the previous one (up to 8 ps of hysteresis), so those stay at 2u.
XMNIR ref_mid ref ref_foot vss sg13_lv_nmos w=3u l=0.18u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
* hold, keeps the decision after ref falls
XMNHR ref_mid ref_won ref_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* foot, off during the reset pulse
XMNFR ref_foot reset_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* state, forced low during the reset so the hold device lets go before the foot opens again
XMRIN ref_won ref_won_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRIC ref_won pulse vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRIQ ref_state_p pulse vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRIP ref_won ref_won_n ref_state_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* buffer to the retime flop
XMRBN retime_d ref_won vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRBP retime_d ref_won vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch, fb half: exact mirror of the ref half
XMPPF fb_won_n reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPXF fb_won_n ref_won_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPKF fb_won_n fb_won vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNXF fb_won_n ref_won_n fb_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNIF fb_mid fb fb_foot vss sg13_lv_nmos w=3u l=0.18u ng=2 as=1.02p ad=0.51p ps=7.36u pd=3.68u
XMNHF fb_mid fb_won fb_foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNFF fb_foot reset_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFIN fb_won fb_won_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFIC fb_won pulse vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFIQ fb_state_p pulse vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFIP fb_won fb_won_n fb_state_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFBN fb_copy fb_won vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFBP fb_copy fb_won vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dummy of the retime flop's data input
XMFLN fb_copy_load fb_copy vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFLP fb_copy_load fb_copy vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* retime clock, !ref & en, stopped low while disabled so dec holds
XMCRN retime_clk ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCEN retime_clk enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCEP clk_p enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCRP retime_clk ref clk_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummy clock gate on fb, the load that balances ref
XMCFN dummy_clk fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCFE dummy_clk enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCFP dummy_p enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCFQ dummy_clk fb dummy_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCDN dummy_clk_load dummy_clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCDP dummy_clk_load dummy_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* retime flop, static master-slave on the rising edge of retime_clk, minimum devices
XMK1N ckb retime_clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK1P ckb retime_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMK2N ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMK2P ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* master, open while ck is low
XMT1N retime_d ckb master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT1P retime_d ck master vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM1N master_b master vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMM1P master_b master vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* feedback inverters long and narrow, so the open gate overrides them
XMM2N master_fb master_b vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMM2P master_fb master_b vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT2N master_fb ck master vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT2P master_fb ckb master vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* slave, open while ck is high
XMT3N master_b ck slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT3P master_b ckb slave vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS1N slave_b slave vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS1P slave_b slave vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMS2N slave_fb slave_b vss vss sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2P slave_fb slave_b vdd vdd sg13_lv_pmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT4N slave_fb ckb slave vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT4P slave_fb ck slave vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverter, 2x to drive a logic flop input and its wire
XMON dec slave_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOP dec slave_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, equal on both halves
XCW1 ref_won_n vss cparasitic c=1f
XCW2 fb_won_n vss cparasitic c=1f
XCW3 reset_n vss cparasitic c=3f
XCW4 both_low vss cparasitic c=1f
XCW5 retime_clk vss cparasitic c=1f
XCW6 dummy_clk vss cparasitic c=1f
XCW7 dec vss cparasitic c=2f
.ends bbpd
