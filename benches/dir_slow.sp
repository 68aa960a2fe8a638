Umbraedge dir_slow: four 40 % edges, 500 us transit, 100 pA
.param vddd=1.2
.param t_release=50u clk_cycles=80 transit=500u
.param te1=1.0m te2=3.0m te3=5.0m te4=7.0m t_stop=9.0m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

Xscene pha phb phc 0 ue_scene4 ibg=100p con=0.4 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}

.tran 0.5u {t_stop} 0 1u
.include lib/direction_run.spice
.end
