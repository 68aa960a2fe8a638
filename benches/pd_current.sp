Umbraedge pd_current: power-down, photodiodes dark
.param vddd=1.2
* PD is never released, so the sequencer stays in reset and the clock stops early
.param t_release=1 clk_cycles=10 t_stop=2m

.include ../cells/ue_channel.spice
.include lib/bench.spice
.include lib/ue_seq.spice
.include lib/channel_rig.spice

* dark current only
Xscene pha phb phc 0 ue_scene_static ia=0 ib=0 ic=0

.tran 0.5u {t_stop} 0 2u
.control
save i(vdda) v(xch.e_ab) v(xch.e_bc)
run
meas tran e_ab_pd_v find v(xch.e_ab) at=1.9m
meas tran e_bc_pd_v find v(xch.e_bc) at=1.9m
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vdda)
.endc
.end
