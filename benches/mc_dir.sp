Umbraedge mc_dir: four 40 % edges, 100 us transit, 100 pA, one mismatch sample
.param vddd=1.2
.param t_release=50u transit=100u
.param te1=0.8m te2=2.0m te3=3.2m te4=4.4m t_stop=5.6m
.csparam te1={te1}
.csparam te2={te2}
.csparam te3={te3}
.csparam te4={te4}

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

Xscene pha phb phc 0 ue_scene4 ibg=100p con=0.4 transit={transit} te1={te1} te2={te2} te3={te3} te4={te4}

.tran 0.5u {t_stop} 0 1u
.control
save i(vsr) i(vsl) v(mot_r) v(mot_l) v(valid) v(mr) v(ml)
run
set wr_singlescale
set wr_vecnames
wrdata chan.dat v(mot_r) v(mot_l) i(vsr) i(vsl) v(valid) v(mr) v(ml)
echo "$&te1 R bright" > edges.dat
echo "$&te2 R dark" >> edges.dat
echo "$&te3 L bright" >> edges.dat
echo "$&te4 L dark" >> edges.dat
.endc
.end
