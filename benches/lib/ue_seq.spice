* ue_seq wake-up sequencer in Icarus through d_cosim, with logic bridges
.subckt ue_seq_harness CLK PD MR ML RST_PR EN_DET VALID MOT_R MOT_L

* Input thresholds
.model seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2})
Aclk [CLK PD MR ML] [clk_d pd_d mr_d ml_d] seq_adc

* Sequencer, most significant bit first on each vector
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ue_seq.vvp"]
Aseq [ml_d mr_d pd_d clk_d] [mot_l_d mot_r_d valid_d en_det_d rst_pr_d] seq_rtl

* Output drivers
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n)
Aout [rst_pr_d en_det_d valid_d mot_r_d mot_l_d] [rst_pr_o en_det_o valid_o mot_r_o mot_l_o] seq_dac

* Output impedance of the logic
Rrst_pr rst_pr_o RST_PR 1k
Ren_det en_det_o EN_DET 1k
Rvalid valid_o VALID 1k
Rmot_r mot_r_o MOT_R 1k
Rmot_l mot_l_o MOT_L 1k
.ends ue_seq_harness
