Umbraedge mc_dir: four 40 % edges, 100 us transit, 100 pA, one mismatch sample
.param vddd=1.2
.param t_release=50u transit=100u
.param te1=0.8m te2=1.6m te3=2.4m te4=3.2m t_stop=4.0m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

Xscene pha phb phc 0 ue_scene4 ibg=100p con=0.4 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}

.tran 0.5u {t_stop} 0 1u
.include lib/direction_run.spice
.end
