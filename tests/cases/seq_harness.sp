ue_seq harness through d_cosim: wake-up, gating and power-down
.param vddd=1.2
.include ue_seq.spice

* Clock, power-down and motion through 1 kOhm with 20 ns edges
Vclk clk_s 0 PULSE(0 {vddd} 5u 20n 20n 4.98u 10u)
Rclk clk_s clk 1k
Vpd pd_s 0 PWL(0 {vddd} 100u {vddd} 100.02u 0 953u 0 953.02u {vddd} 973u {vddd} 973.02u 0)
Rpd pd_s pd 1k
Vmr mr_s 0 PULSE(0 {vddd} 200u 20n 20n 20u 100u)
Rmr mr_s mr 1k
Vml ml_s 0 PWL(0 0 700u 0 700.02u {vddd} 720u {vddd} 720.02u 0 850u 0 850.02u {vddd} 870u {vddd} 870.02u 0)
Rml ml_s ml 1k

Xseq clk pd mr ml rst_pr en_det valid mot_r mot_l ue_seq_harness

* Pin loads
Crst_pr rst_pr 0 50f
Cen_det en_det 0 50f
Cvalid valid 0 50f
Cmot_r mot_r 0 50f
Cmot_l mot_l 0 50f

.control
set wr_singlescale
set wr_vecnames
tran 50n 1.75m
wrdata seq.dat v(clk) v(pd) v(mr) v(ml) v(rst_pr) v(en_det) v(valid) v(mot_r) v(mot_l)
.endc
.end
