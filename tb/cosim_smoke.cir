ginstrobe dll_ctrl through d_cosim, digital smoke test

* Run from the folder that holds dll_ctrl_cosim.so (tb/build_cosim.sh OUTDIR).

* 600 MHz CK with 30 ps edges, the interpolator output 0.5 ns later, reset released at 10 ns
vck ck 0 pulse(0 1.2 1n 30p 30p 803p 1667p)
vck_out ck_out 0 pulse(0 1.2 1.5n 30p 30p 803p 1667p)
vrst rst_n 0 pwl(0 0 10n 0 10.03n 1.2)
aclocks [ck ck_out rst_n] [d_ck d_ck_out d_rst_n] threshold
.model threshold adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* Remaining inputs held low
aquiet [0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [d_dec_fall d_we d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+  d_addr2 d_addr1 d_addr0 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_dec d_standby] threshold

* d_cosim lists each vector from its top bit down, the narrower output vector first
adut [d_dec_fall d_we d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+     d_addr2 d_addr1 d_addr0 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+     d_dec d_standby d_rst_n d_ck_out d_ck]
+    [line_en15 line_en14 line_en13 line_en12 line_en11 line_en10 line_en9 line_en8 line_en7 line_en6
+     line_en5 line_en4 line_en3 line_en2 line_en1
+     duty4 duty3 duty2 duty1 duty0 state3 state2 state1 state0 fine3 fine2 fine1 fine0 coarse3 coarse2 coarse1 coarse0
+     rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+     d_clk_div4 cal_fail lock pd_en sa_en bias_en rx_en line_en0 meas
+     w7 w6 w5 w4 w3 w2 w1 w0 so7 so6 so5 so4 so3 so2 so1 so0
+     se8 se7 se6 se5 se4 se3 se2 se1 se0 band1 band0] logic
.model logic d_cosim(simulation="./dll_ctrl_cosim.so" delay=10p)

aview [d_clk_div4] [clk_div4] level
.model level dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

.control
set num_threads=1
tran 5p 100n
meas tran div_period trig v(clk_div4) val=0.6 rise=2 targ v(clk_div4) val=0.6 rise=3
let high = v(clk_div4) gt 0.6
let points = length(high)
let later = high[1,points-1]
let earlier = high[0,points-2]
let toggles = mean(abs(later - earlier)) * (points - 1)
echo "clk_div4 toggles: $&toggles"
echo "clk_div4 period: $&div_period"
eprint d_clk_div4 state2 state1 state0 meas
.endc
.end
