* ginstrobe analog core
.subckt dll_core ck_p ck_n rx_en bias_en
+ line_en0 line_en1 line_en2 line_en3 line_en4 line_en5 line_en6 line_en7 line_en8 line_en9 line_en10 line_en11 line_en12 line_en13 line_en14 line_en15
+ pd_en meas sa_en b0 b1
+ se0 se1 se2 se3 se4 se5 se6 se7 se8
+ so0 so1 so2 so3 so4 so5 so6 so7
+ w0 w1 w2 w3 w4 w5 w6 w7
+ d0 d1 d2 d3 d4
+ ck_logic ck_out dec dec_fall q0 q1 q2 q3 q4 q5 q6 q7 dll_clk padp padn vdd vss

* receivers and clock buffer
Xrx ck_p ck_n rx_en ckr ckr_b vdd vss ck_rx
Xrx_copy padp padn rx_en fbr fbr_b vdd vss ck_rx
Xbuf ckr ck_logic vdd vss ck_buf
* equal loads on both receivers
Xbuf_dummy fbr vdd vss ck_buf_dummy
Xmux_dummy vss fbr vss mux_dummy_y vdd vss clk_mux
* equal loads on the complementary outputs: a buffer input and two mux inputs each, selected as on the
* true outputs (ckr feeds line_src's selected input, fbr only unselected ones)
Xbuf_dummy_ckr_b ckr_b vdd vss ck_buf_dummy
Xmux_dummy_ckr_b ckr_b ckr_b vss mux_dummy_ckr_b_y vdd vss clk_mux
Xbuf_dummy_fbr_b fbr_b vdd vss ck_buf_dummy
Xmux_dummy_fbr_b1 vss fbr_b vss mux_dummy_fbr_b1_y vdd vss clk_mux
Xmux_dummy_fbr_b2 vss fbr_b vss mux_dummy_fbr_b2_y vdd vss clk_mux

* line source, bias and coarse line
Xline_src ckr fbr meas t0 vdd vss clk_mux
Xbias bias_en nbias pbias vdd vss bias_gen
Xline t0 line_en0 line_en1 line_en2 line_en3 line_en4 line_en5 line_en6 line_en7 line_en8 line_en9 line_en10 line_en11 line_en12 line_en13 line_en14 line_en15
+ b0 b1 nbias pbias t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vss coarse_line

* interpolator and output selects
Xfine t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ se0 se1 se2 se3 se4 se5 se6 se7 se8
+ so0 so1 so2 so3 so4 so5 so6 so7
+ w0 w1 w2 w3 w4 w5 w6 w7
+ b0 b1 ck_out vdd vss fine_interp

* duty aligner: delays the falling edges only, ahead of both output paths
Xadj ck_out d0 d1 d2 d3 d4 ck_adj vdd vss duty_adj
Xout_mux ck_adj vss vss dll_clk vdd vss clk_mux
Xrep_src ck_adj ckr meas rep_in vdd vss clk_mux
* input of the real clock tree, estimated
XCtree dll_clk vss cparasitic c=20f
* code retiming register clock, one flip-flop and wire
XCretime ck_out vss cparasitic c=4f

* replica of tree and output driver, off with the receivers in standby
Xreplica rep_in rx_en padp padn vdd vss replica

* detectors: rising edges on the true outputs, falling edges on the complementary ones
Xpd ckr fbr pd_en dec vdd vss bbpd
Xpd_fall ckr_b fbr_b pd_en dec_fall vdd vss bbpd

* sampler clock gate, stopped low outside measure mode
* 4u nmos stack and 4u pmos: the inverter's 30u of gate at about 40 ps edges
XMGN1 sa_clk_b ck_logic gate_mid vss sg13_lv_nmos w=4u l=0.13u as=0.68p ad=1.36p ps=4.34u pd=8.68u
XMGN2 gate_mid sa_en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.68p ps=8.68u pd=4.34u
XMGP1 sa_clk_b ck_logic vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGP2 sa_clk_b sa_en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10u/20u as ck_buf's output stage: 16 sampler clocks and their wire
XMGN3 sa_clk sa_clk_b vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMGP3 sa_clk sa_clk_b vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCgate sa_clk_b vss cparasitic c=1f
XCsa_clk sa_clk vss cparasitic c=15f

* samplers on even taps, dummies on odd taps, all on the gated clock
Xsa0 t2 sa_clk q0 vdd vss sa_flop
Xsa1 t4 sa_clk q1 vdd vss sa_flop
Xsa2 t6 sa_clk q2 vdd vss sa_flop
Xsa3 t8 sa_clk q3 vdd vss sa_flop
Xsa4 t10 sa_clk q4 vdd vss sa_flop
Xsa5 t12 sa_clk q5 vdd vss sa_flop
Xsa6 t14 sa_clk q6 vdd vss sa_flop
Xsa7 t16 sa_clk q7 vdd vss sa_flop
Xsa_dummy0 t1 sa_clk vdd vss sa_flop_dummy
Xsa_dummy1 t3 sa_clk vdd vss sa_flop_dummy
Xsa_dummy2 t5 sa_clk vdd vss sa_flop_dummy
Xsa_dummy3 t7 sa_clk vdd vss sa_flop_dummy
Xsa_dummy4 t9 sa_clk vdd vss sa_flop_dummy
Xsa_dummy5 t11 sa_clk vdd vss sa_flop_dummy
Xsa_dummy6 t13 sa_clk vdd vss sa_flop_dummy
Xsa_dummy7 t15 sa_clk vdd vss sa_flop_dummy
* logic clock input and wire
XClogic ck_logic vss cparasitic c=6f
.ends dll_core
