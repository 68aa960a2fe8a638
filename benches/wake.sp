Umbraedge wake: dark power-down, static 40 % edge between A and B at release, 100 pA
.param vddd=1.2
.param t_release=50u clk_cycles=80 t_stop=2.5m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

* The light returns only at release, so every receptor wakes from its dark level.
Xscene pha phb phc 0 ue_scene_static ia=140p ib=60p ic=60p ton={t_release}

.tran 0.5u {t_stop} 0 1u
.control
save v(pd) v(valid) v(mr) v(ml)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd) v(valid) v(mr) v(ml)
.endc
.end
