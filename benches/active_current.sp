Umbraedge active_current: valid, static scene, 1 nA per receptor
.param vddd=1.2
.param t_release=50u clk_cycles=80 t_stop=2.5m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

Xscene pha phb phc 0 ue_scene_static ia=1n ib=1n ic=1n

.tran 0.5u {t_stop} 0 2u
.control
save i(vdda) v(valid)
run
meas tran t_valid when v(valid)=0.6 rise=1
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vdda) v(valid)
.endc
.end
